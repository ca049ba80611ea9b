gurbq bias start-up from power-down, and READY on a rising supply
.include bench/seq_rtl.inc
.include spice/gurbq_core.spice
.include spice/gurbq_top.spice

* SUPPLIES
* ramp = 1 raises VDDA from 0 V with EN already high, awake = 1 holds EN high from the start, and
* searching = 1 holds both supplies at 1.8 V, EN high and the sequencer's outputs from sources for
* the trim search on the macro itself.
.param ramp = 0
.param awake = 0
.param searching = 0
.param trim = 4
.param code = {2*trim + 2}
.param vdd_corner = {vdd}
.param vccd_corner = {vccd}
.param vdda_run = {searching > 0.5 ? 1.8 : vdd_corner}
.param vccd_run = {searching > 0.5 ? 1.8 : vccd_corner}
.param vdda_start = {ramp > 0.5 && searching < 0.5 ? 0 : vdda_run}
VDDA vdda 0 PWL(0 {vdda_start} 1u {vdda_start} 21u {vdda_run})
VCCD vccd 0 {vccd_run}
VBIAS_SENSE vdda vdda_bias 0

* REFERENCE BUFFER
VCMSRC vcm_src 0 {vdda_run/2}
RCM vcm_src vcm 2k

* CLOCK, RESET AND ENABLE
.param en_rest = {ramp + awake + searching > 0.5 ? vccd_run : 0}
VCLK clk_src 0 PULSE(0 {vccd_run} 25n 2n 2n 48n 100n)
RCLK clk_src clk 200
VRST rst_src 0 PWL(0 0 100n 0 105n {vccd_run})
RRST rst_src rst_n 1k
VEN en_src 0 PWL(0 {en_rest} 1u {en_rest} 1.005u {vccd_run})
REN en_src en 1k
VTRIM0 trim0 0 {vccd_run*(trim - 2*floor(trim/2))}
VTRIM1 trim1 0 {vccd_run*(floor(trim/2) - 2*floor(trim/4))}
VTRIM2 trim2 0 {vccd_run*floor(trim/4)}
RCAL cal 0 1k
RAUTO auto 0 1k

* MACRO FROM ITS BLOCKS
* The bias has a supply of its own here, so that its current, outputs included, can be read. The
* search block sits in OTA1's input path as in gurbq_top, so that the trim search sees the same filter.
XDRV vdda vccd 0 en run code0 code1 code2 code3 code4 bias_ok_a bias_ok pd pd_b clamp clamp_b
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 gurbq_drv
XBIAS vdda_bias 0 ib1 ib2 pd pd_b
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 bias_ok_raw gurbq_bias
XGOOD vdda 0 vcm pd_b bias_ok_raw bias_ok_a gurbq_good
XCORE vdda 0 filt_in vout vx ib1 ib2 pd pd_b gurbq_core
XCLAMP vx vout vcm clamp clamp_b vdda 0 gurbq_clamp
XSEARCH vdda 0 vccd vin vout filt_in search az1 az2 step cmp gurbq_search
Cw_filt_in filt_in 0 10f
XADC vout 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XSEQ clk rst_n en bias_ok trim0 trim1 trim2 cal auto cmp run ready code0 code1 code2 code3 code4
+ search az1 az2 step vccd 0 gurbq_seq_rtl

* SEQUENCER OUTPUTS IN THE OPERATING POINT
* The cosimulated sequencer drives its outputs only once the transient runs, so the operating point
* with EN high and the trim search take them from sources, which are open otherwise. This hold
* comes after the file's own, so that it replaces it.
.include bench/code_bus.inc
.include bench/search_hold.inc
.param hold = {awake + searching > 0.5 ? 1 : 0}

* INPUT AT VCM
VSIG vin_src 0 DC {vdda_run/2} AC 1
RIN vin_src vin 1k

.control
set search_node = vout
.include bench/trim_search.inc

save vbias_sense#branch vdda vccd en ready

* ENABLE STEP
tran 2n 6u 0 2n
linearize vbias_sense#branch vdda vccd en ready
let half_vccd = v(vccd)[0] / 2
meas tran enable_time when v(en)=$&half_vccd rise=1
let settle_signal = vbias_sense#branch
let settle_start = enable_time
let settle_band = 0.05 * abs(settle_signal[length(time) - 1])
let settle_expect = settle_signal[length(time) - 1]
let settle_tolerance = 1
.include bench/measure/settle.inc
let t_bias_us = settle_time * 1e6
let i_bias_ua = abs(settle_expect) * 1e6
print t_bias_us i_bias_ua
set started_ua = "$&i_bias_ua"

* OPERATING POINT AWAKE
* The bias current that the solver finds with EN high is the reference for the one that the
* start-up reached, so a multiplier that settles in a wrong state shows as a ratio away from 1.
alterparam awake = 1
reset
op
let i_bias_ratio = $started_ua / abs(i(vbias_sense) * 1e6)
print i_bias_ratio
alterparam awake = 0

* SUPPLY RAMP WITH EN HIGH
alterparam ramp = 1
reset
tran 5n 40u 0 20n
linearize vbias_sense#branch vdda vccd ready
let half_vccd = v(vccd)[0] / 2
meas tran ready_time when v(ready)=$&half_vccd rise=1
let vdd_good = 0.98 * v(vdda)[length(time) - 1]
meas tran supply_good_time when v(vdda)=$&vdd_good rise=1
let settle_signal = vbias_sense#branch
let settle_start = 0
let settle_band = 0.05 * abs(settle_signal[length(time) - 1])
let settle_expect = settle_signal[length(time) - 1]
let settle_tolerance = 1
.include bench/measure/settle.inc
let good_time = supply_good_time
if settle_time gt good_time
  let good_time = settle_time
end
let t_ready_margin_us = (ready_time - good_time) * 1e6
print t_ready_margin_us
.endc
.end
