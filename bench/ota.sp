gurbq OTA block bench
.include spice/gurbq_ota.spice

* SUPPLY AND CONTROL
.param sleep=0
Vsupply vdd 0 {vdd}
Vmeter vdd vdda 0
Vpd pd 0 {vdd*sleep}
Vpd_b pd_b 0 {vdd*(1-sleep)}

* BIAS CURRENT
Ibias vdd ibias {4u*(1-sleep)}

* INPUTS
Vmid mid 0 {vdd/2}
Vshift cm mid 0
Vin_p source_p cm dc 0 ac 0.5
Vin_n source_n cm dc 0 ac 0.5 180
Rin_p source_p inp 1k
Rin_n source_n inn 1k

* OUTPUT HELD AT COMMON MODE
Vhold out cm 0 ac 0

Xota vdda 0 inp inn out ibias pd pd_b gurbq_ota

.control
set num_threads=1

* ACTIVE POINT
op
let i_active_ua = i(vmeter)*1e6
let gm_over_id = @m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
print i_active_ua gm_over_id

* TRANSCONDUCTANCE AT VCM
ac dec 1 1k 1Meg
let iout_phase = cph(i(vhold))
let gm_us = mag(i(vhold)[0])*1e6
let delay_ns = -(iout_phase[3] - iout_phase[0])/(2*pi*1e6)*1e9
print gm_us delay_ns
let gm_mid = mag(i(vhold)[0])
set gm_ref = "$&gm_mid"

* OUTPUT CONDUCTANCE
alter vin_p acmag = 0
alter vin_n acmag = 0
alter vhold acmag = 1
ac lin 1 1k 1k
let gain_db = 20*log10($gm_ref/mag(i(vhold)))
print gain_db
alter vin_p acmag = 0.5
alter vin_n acmag = 0.5
alter vhold acmag = 0

* LOW EDGE OF THE INPUT RANGE
alter vshift dc = -0.05
op
let tail_margin_mv = (@m.xota.xm4.msky130_fd_pr__nfet_01v8[vds]-@m.xota.xm4.msky130_fd_pr__nfet_01v8[vdsat])*1e3
print tail_margin_mv
ac lin 1 1k 1k
let gm_low_ratio = mag(i(vhold))/$gm_ref
print gm_low_ratio

* HIGH EDGE OF THE INPUT RANGE
alter vshift dc = 0.21
op
let pair_margin_mv = (@m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]-@m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
print pair_margin_mv
ac lin 1 1k 1k
let gm_high_ratio = mag(i(vhold))/$gm_ref
print gm_high_ratio

* SUPPLY SENSITIVITY
* Common mode at half the supply, as in the filter; IBIAS is ideal here.
alter vshift dc = 0
alter vsupply dc = 1.62
alter vmid dc = 0.81
alter vpd_b dc = 1.62
ac lin 1 1k 1k
let gm_supply_low = mag(i(vhold))
set gm_low_ref = "$&gm_supply_low"
alter vsupply dc = 1.98
alter vmid dc = 0.99
alter vpd_b dc = 1.98
ac lin 1 1k 1k
let gm_supply_span_pct = (mag(i(vhold)) - $gm_low_ref)/$gm_ref*100
print gm_supply_span_pct

* SLEEP
* The bias sleeps with the OTA, so its current is removed for this point.
alterparam sleep=1
reset
op
let i_sleep_ua = i(vmeter)*1e6
print i_sleep_ua
.endc
.end
