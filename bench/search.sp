gurbq search select, divider and comparator bench
.include spice/gurbq_search.spice

* SUPPLIES
* split = 1 puts VDDA 0.36 V below VCCD, split = -1 above it, both within 1.62 to 1.98 V.
.param split = 0
.param vdda_level = {split > 0.5 ? 1.62 : (split < -0.5 ? 1.98 : vdd)}
.param vccd_level = {split > 0.5 ? 1.98 : (split < -0.5 ? 1.62 : vccd)}
Vvdda vdda 0 {split > 0.5 ? 1.62 : (split < -0.5 ? 1.98 : vdd)}
Vvccd vccd 0 {split > 0.5 ? 1.98 : (split < -0.5 ? 1.62 : vccd)}

* TIMING
* SEARCH rises at 1 us and the comparator auto-zeroes for 2 us.
* AZ1 falls at 3.0 us, AZ2 at 3.1 us and STEP rises at 3.2 us, where VOUT starts its ramp.
.param t_search = 1u
.param t_az1 = 3u
.param t_az2 = 3.1u
.param t_step = 3.2u
.param edge = 5n

* CONTROL PINS
* AZ1 and AZ2 rise at 0.5 us. idle = 1 holds AZ1, AZ2 and STEP high from the start, for the
* operating points with SEARCH low.
.param idle = 0
Vsearch search_source 0 PWL(0 0 {t_search} 0 {t_search + edge} {vccd_level})
Vaz1 az1_source 0 PWL(0 {idle*vccd_level} 0.5u {idle*vccd_level} {0.5u + edge} {vccd_level} {t_az1} {vccd_level} {t_az1 + edge} 0)
Vaz2 az2_source 0 PWL(0 {idle*vccd_level} 0.5u {idle*vccd_level} {0.5u + edge} {vccd_level} {t_az2} {vccd_level} {t_az2 + edge} 0)
Vstep step_source 0 PWL(0 {idle*vccd_level} 0.5u {idle*vccd_level} {0.5u + edge} 0 {t_step} 0 {t_step + edge} {vccd_level})
Rsearch search_source search 1k
Raz1 az1_source az1 1k
Raz2 az2_source az2 1k
Rstep step_source step 1k
Ccmp cmp 0 5f

* INPUT PIN
* select = 1 feeds 1 uA into FILT_IN to read the input switch.
.param vin_level = {vdda_level/2}
.param select = 0
Vvin vin_source 0 {vin_level}
Rvin vin_source vin 1k
Iselect 0 filt_in {select*1u}

* OTA1 GATE LOAD
* The input device of OTA1 and its tail replica, biased near their place in the filter.
Vload_drain load_drain 0 {vdda_level - 0.7}
Iload_tail load_tail 0 2u
Iload_replica load_replica 0 1u
XLOAD_PAIR load_drain filt_in load_tail 0 sky130_fd_pr__nfet_01v8_lvt w=4.7 l=4.4 nf=1 ad=1.363 as=1.363 pd=9.98 ps=9.98
XLOAD_REPLICA load_drain filt_in load_replica 0 sky130_fd_pr__nfet_01v8_lvt w=2.35 l=2.2 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
Cload_tail load_tail 0 1p
Cload_replica load_replica 0 1p

* FILTER OUTPUT
* VOUT rests at V_LOW and ramps by rate (mV/ns) from STEP, through the filter's 3 pF.
.param rate = 0.1
.param span = 0.08
.param vout_start = {vdda_level*(1/2 - 1/60)}
Vvout vout_source 0 PWL(0 {vout_start} {t_step} {vout_start} {t_step + span/(rate*1e6)} {vout_start + span})
Rvout vout_source vout 5k
Cvout vout 0 3p

Xsearch vdda 0 vccd vin vout filt_in search az1 az2 step cmp gurbq_search

.control
set num_threads=1
let k_design = 0.641
let slow_rate = 0.05
let fast_rate = 0.1
let t_release = 3.15e-6
let t_step_mid = 3.2e-6 + 2.5e-9
* The decision is looked for from 50 ns after STEP, past the kick of the plate switches.
let t_after_step = t_step_mid + 50e-9
let t_before_step = t_step_mid - 10e-9
let t_settled = t_step_mid + 250e-9
set t_release = "$&t_release"
set t_step_mid = "$&t_step_mid"
set t_after_step = "$&t_after_step"
set t_before_step = "$&t_before_step"
set t_settled = "$&t_settled"

* SLEEP
op
let i_sleep_na = -1e9*(i(vvdda) + i(vvccd))
print i_sleep_na

* SELECT RESISTANCE
* VIN over VCM - 0.3 V to VCM + 0.3 V, with VCM from 0.45 to 0.556 VDDA.
let vin_low = 0.45*v(vdda) - 0.3
let vin_high = 0.556*v(vdda) + 0.3
set vin_low = "$&vin_low"
set vin_high = "$&vin_high"
alterparam select = 1
reset
dc vvin $vin_low $vin_high 0.01
let r_select_kohm = vecmax((v(filt_in) - v(vin))/1e-6)/1e3
print r_select_kohm
alterparam select = 0

* SPLIT SUPPLIES
set split_value = 0
foreach split_case 1 -1
  foreach idle_case 0 1
    alterparam split = $split_case
    alterparam idle = $idle_case
    reset
    op
    let i_case_na = -1e9*(i(vvdda) + i(vvccd))
    echo "split $split_case idle $idle_case current $&i_case_na nA"
    if i_case_na gt $split_value
      set split_value = "$&i_case_na"
    end
  end
end
let i_split_na = $split_value
print i_split_na
alterparam split = 0
alterparam idle = 0

* SEARCH AT THE SLOW RAMP
alterparam rate = 0.05
reset
tran 0.1n 4.7u 0 0.5n
let threshold_release = $t_release
let threshold_after = $t_after_step
.include bench/measure/threshold.inc
set slow_mv = "$&threshold_level_mv"

* SEARCH AT THE FAST RAMP
alterparam rate = 0.1
reset
tran 0.1n 4.1u 0 0.5n
let threshold_release = $t_release
let threshold_after = $t_after_step
.include bench/measure/threshold.inc
let fast_mv = threshold_level_mv

* THRESHOLD AND DELAY
* VOUT at the crossing is the threshold plus the ramp rate times the delay, so two rates give both.
let slow_mv = $slow_mv
let cmp_delay_ns = (fast_mv - slow_mv)/(fast_rate - slow_rate)
let threshold_mv = slow_mv - slow_rate*cmp_delay_ns
let threshold_ramp_mv = fast_mv
let expected_mv = k_design*v(vdda)[0]/30*1000
let threshold_error_pct = (threshold_mv/expected_mv - 1)*100
print threshold_mv threshold_ramp_mv threshold_error_pct cmp_delay_ns

* TEST LEVELS
meas tran v_low_v find v(xsearch.v_low) at=$t_release
meas tran v_high_v find v(xsearch.v_high) at=$t_release
meas tran v_thr_v find v(xsearch.v_thr) at=$t_release
let supply_v = v(vdda)[0]
let v_low_error_mv = 1000*(v_low_v - supply_v*(1/2 - 1/60))
let v_high_error_mv = 1000*(v_high_v - supply_v*(1/2 + 1/60))
let k_ratio = (v_thr_v - v_low_v)/(v_high_v - v_low_v)
let cmp_error_mv = threshold_mv - 1000*(v_thr_v - v_low_v)
let threshold_k = threshold_mv/(1000*(v_high_v - v_low_v))
print v_low_v v_high_v v_low_error_mv v_high_error_mv k_ratio cmp_error_mv threshold_k

* SEARCH CURRENT
let i_supply = -(i(vvdda) + i(vvccd))
meas tran i_search_avg avg i_supply from=2u to=2.9u
let i_search_ua = i_search_avg*1e6
print i_search_ua

* STEP AT THE OTA GATE
* The delay is the area between FILT_IN and its final level from the middle of the STEP edge, so
* it is the time shift that the filter sees.
let gate = v(filt_in)
meas tran gate_before find gate at=$t_before_step
meas tran gate_after find gate at=$t_settled
meas tran gate_area integ gate from=$t_step_mid to=$t_settled
let input_delay_ns = (gate_after*($t_settled - $t_step_mid) - gate_area)/(gate_after - gate_before)*1e9
print input_delay_ns
.endc
.end
