gurbq core response with its tail currents from a bench mirror
.include spice/gurbq_core.spice

* SUPPLY AND CONTROLS
VDDA vdda 0 {vdd}
VPD pd 0 0
VPDB pd_b 0 {vdd}

* TAIL CURRENTS
* A 4 uA reference into the bias block's own mirror device, copied once for each OTA.
IREF ref 0 4u
XREF ref ref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIB1 ib1 ref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIB2 ib2 ref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT AND ADC LOAD
VSIG vin_src 0 DC {vdd/2} AC 1
RIN vin_src vin 1k
XCORE vdda 0 vin vout vx ib1 ib2 pd pd_b gurbq_core
XADC vout 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

.control
save vout
set response_node = vout
.include bench/measure/sweep.inc
let gain_10k_db = response_10k_db
let peaking_db = response_peaking_db
let f3db_mhz = response_3db_hz/1e6
print gain_10k_db peaking_db f3db_mhz
.endc
.end
