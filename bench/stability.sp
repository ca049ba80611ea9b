gurbq phase margin of the OTA2 follower loop and of the two-integrator loop
.include spice/gurbq_core.spice
.include spice/gurbq_top.spice
.include bench/awake.inc

* OPEN-LOOP COPIES
* A loop inside the drawn core can't be opened in its extracted netlist, so the two copies below
* are built from the schematic OTA and capacitor array, without the core's wiring.
.include spice/gurbq_ota.spice
.include spice/gurbq_caps.spice

* INPUT OF THE SEARCH
VSIG vin_src 0 DC {vdda_run/2} AC 1
RIN vin_src vin 1k

* LOOP BREAKS
* Each copy of the filter has its loop opened at an inverting input, a gate, so the break loads
* nothing. The inductor closes the loop at DC and the capacitor injects the test signal. The
* follower copy also grounds OTA1's inverting input for AC, which opens the outer loop.
VBRK_IN brk_in 0 {vdda_run/2}
RBRK_IN brk_in brk_vin 1k
VBRK_CM brk_cm_src 0 {vdda_run/2}
RBRK_CM brk_cm_src brk_vcm 2k

* FOLLOWER LOOP OPEN AT OTA2
XDRV_F vdda vccd 0 en run code0 code1 code2 code3 code4 f_ok_a f_ok f_pd f_pd_b f_clamp f_clamp_b
+ f_th0 f_th1 f_th2 f_th3 f_th4 f_th5 f_th6 f_th7 f_th8 f_th9 f_th10 f_th11 f_th12 f_th13 f_th14 f_th15 f_th16 f_th17 gurbq_drv
XBIAS_F vdda 0 f_ib1 f_ib2 f_pd f_pd_b
+ f_th0 f_th1 f_th2 f_th3 f_th4 f_th5 f_th6 f_th7 f_th8 f_th9 f_th10 f_th11 f_th12 f_th13 f_th14 f_th15 f_th16 f_th17 f_ok_a gurbq_bias
XOTA1_F vdda 0 brk_vin f_outer f_vx f_ib1 f_pd f_pd_b gurbq_ota
XOTA2_F vdda 0 f_vx f_inn f_vout f_ib2 f_pd f_pd_b gurbq_ota
XCAPS_F f_vx f_vout 0 gurbq_caps
XCLAMP_F f_vx f_vout brk_vcm f_clamp f_clamp_b vdda 0 gurbq_clamp
XADC_F f_vout 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
LBRK_F f_vout f_inn 1e9
CBRK_F f_inn f_inject 1
VINJ_F f_inject 0 DC 0 AC 1
LOPEN_F f_vout f_outer 1e9
COPEN_F f_outer 0 1

* TWO-INTEGRATOR LOOP OPEN AT OTA1
XDRV_O vdda vccd 0 en run code0 code1 code2 code3 code4 o_ok_a o_ok o_pd o_pd_b o_clamp o_clamp_b
+ o_th0 o_th1 o_th2 o_th3 o_th4 o_th5 o_th6 o_th7 o_th8 o_th9 o_th10 o_th11 o_th12 o_th13 o_th14 o_th15 o_th16 o_th17 gurbq_drv
XBIAS_O vdda 0 o_ib1 o_ib2 o_pd o_pd_b
+ o_th0 o_th1 o_th2 o_th3 o_th4 o_th5 o_th6 o_th7 o_th8 o_th9 o_th10 o_th11 o_th12 o_th13 o_th14 o_th15 o_th16 o_th17 o_ok_a gurbq_bias
XOTA1_O vdda 0 brk_vin o_inn o_vx o_ib1 o_pd o_pd_b gurbq_ota
XOTA2_O vdda 0 o_vx o_vout o_vout o_ib2 o_pd o_pd_b gurbq_ota
XCAPS_O o_vx o_vout 0 gurbq_caps
XCLAMP_O o_vx o_vout brk_vcm o_clamp o_clamp_b vdda 0 gurbq_clamp
XADC_O o_vout 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
LBRK_O o_vout o_inn 1e9
CBRK_O o_inn o_inject 1
VINJ_O o_inject 0 DC 0 AC 1

.control
save vout f_vout f_inn o_vout o_inn
set search_node = vout
.include bench/trim_search.inc

let margin_min_deg = 1000
ac dec 100 1e3 1e9
let loop_gain = -v(f_vout) / v(f_inn)
.include bench/measure/margin.inc
let pm_follower_deg = margin_deg
let loop_gain = -v(o_vout) / v(o_inn)
.include bench/measure/margin.inc
let pm_loop_deg = margin_deg
let pm_min_deg = margin_min_deg
print pm_follower_deg pm_loop_deg pm_min_deg
.endc
.end
