gurbq_bias block bench
.include spice/gurbq_bias.spice

* SUPPLY AND CONTROLS
VDDA vdda 0 {vdd}
VPD pd_src 0 PWL(0 {vdd} 1u {vdd} 1.01u 0)
VPDB pdb_src 0 PWL(0 0 1u 0 1.01u {vdd})
RPD pd_src pd 1k
RPDB pdb_src pdb 1k

* TRIM LINES
* Code 4 during start-up, then codes 0 to 7 in 2 us windows.
VTH0 th0_src 0 PWL(0 {vdd} 5.0u {vdd} 5.01u 0 7.0u 0 7.01u {vdd})
RTH0 th0_src th0 1k
VTH1 th1_src 0 PWL(0 {vdd} 5.0u {vdd} 5.01u 0 9.0u 0 9.01u {vdd})
RTH1 th1_src th1 1k
VTH2 th2_src 0 PWL(0 {vdd} 5.0u {vdd} 5.01u 0 11.0u 0 11.01u {vdd})
RTH2 th2_src th2 1k
VTH3 th3_src 0 PWL(0 {vdd} 5.0u {vdd} 5.01u 0 13.0u 0 13.01u {vdd})
RTH3 th3_src th3 1k
VTH4 th4_src 0 PWL(0 0 15.0u 0 15.01u {vdd})
RTH4 th4_src th4 1k
VTH5 th5_src 0 PWL(0 0 17.0u 0 17.01u {vdd})
RTH5 th5_src th5 1k
VTH6 th6_src 0 PWL(0 0 19.0u 0 19.01u {vdd})
RTH6 th6_src th6 1k

.option method=gear

* DEVICE UNDER TEST
XBIAS vdda 0 ib1 ib2 pd pdb th0 th1 th2 th3 th4 th5 th6 bias_ok gurbq_bias
CBIAS_OK bias_ok 0 5f

* OTA TAIL STAND-INS
VIB1 ib1 tail1 0
VIB2 ib2 tail2 0
XTAIL1 tail1 tail1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL2 tail2 tail2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SUPPLY RAMP CASE
* A second copy starts from VDDA rising from 0 in 10 us with PD low and code 4.
VRAMP vramp 0 PWL(0 0 10u {vdd})
VRB1 ramp_ib1 ramp_tail1 0
XRAMP vramp 0 ramp_ib1 ramp_ib2 0 vramp vramp vramp vramp vramp 0 0 0 ramp_ok gurbq_bias
CRAMP_OK ramp_ok 0 5f
XRTAIL1 ramp_tail1 ramp_tail1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRTAIL2 ramp_ib2 ramp_ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save vdda vdda#branch vib1#branch vib2#branch bias_ok vrb1#branch ramp_ok
tran 2n 23u 0 10n
linearize
let time_step = 2e-9
let vhalf = v(vdda)[length(v(vdda)) - 1] / 2

* SLEEP AND ACTIVE CURRENT
let i_sleep_ua = -mean(i(vdda)[350,475]) * 1e6
let i_final = mean(i(vib1)[2250,2475])
let i_active_ua = -mean(i(vdda)[2250,2475] + i(vib1)[2250,2475] + i(vib2)[2250,2475]) * 1e6

* START-UP AFTER PD FALLS
* Latest time outside 5% of the final current, and first time BIAS_OK is above half supply.
let t_pd = 1.005e-06
let window = time[500,2475]
let outside = abs(i(vib1)[500,2475] / i_final - 1) gt 0.05
let t_start_us = (vecmax(outside * window) - t_pd) * 1e6
let below = bias_ok[500,2475] le vhalf
let t_ok_us = (vecmin(window + below) - t_pd) * 1e6

* CODE TABLE
let i_code0_ua = mean(i(vib1)[3350,3490]) * 1e6
let i_code1_ua = mean(i(vib1)[4350,4490]) * 1e6
let i_code2_ua = mean(i(vib1)[5350,5490]) * 1e6
let i_code3_ua = mean(i(vib1)[6350,6490]) * 1e6
let i_code4_ua = mean(i(vib1)[7350,7490]) * 1e6
let i_code5_ua = mean(i(vib1)[8350,8490]) * 1e6
let i_code6_ua = mean(i(vib1)[9350,9490]) * 1e6
let i_code7_ua = mean(i(vib1)[10350,10490]) * 1e6
let step_min_ratio = i_code1_ua / i_code0_ua
let step_max_ratio = step_min_ratio
let step = i_code2_ua / i_code1_ua
let step_min_ratio = step lt step_min_ratio ? step : step_min_ratio
let step_max_ratio = step gt step_max_ratio ? step : step_max_ratio
let step = i_code3_ua / i_code2_ua
let step_min_ratio = step lt step_min_ratio ? step : step_min_ratio
let step_max_ratio = step gt step_max_ratio ? step : step_max_ratio
let step = i_code4_ua / i_code3_ua
let step_min_ratio = step lt step_min_ratio ? step : step_min_ratio
let step_max_ratio = step gt step_max_ratio ? step : step_max_ratio
let step = i_code5_ua / i_code4_ua
let step_min_ratio = step lt step_min_ratio ? step : step_min_ratio
let step_max_ratio = step gt step_max_ratio ? step : step_max_ratio
let step = i_code6_ua / i_code5_ua
let step_min_ratio = step lt step_min_ratio ? step : step_min_ratio
let step_max_ratio = step gt step_max_ratio ? step : step_max_ratio
let step = i_code7_ua / i_code6_ua
let step_min_ratio = step lt step_min_ratio ? step : step_min_ratio
let step_max_ratio = step gt step_max_ratio ? step : step_max_ratio

* SUPPLY RAMP
let below = ramp_ok le vhalf
let t_ramp_ok_us = vecmin(time + below) * 1e6
let i_ramp_ua = mean(i(vrb1)[11350,11490]) * 1e6

print i_sleep_ua i_active_ua t_start_us t_ok_us
print i_code0_ua i_code1_ua i_code2_ua i_code3_ua i_code4_ua i_code5_ua i_code6_ua i_code7_ua
print step_min_ratio step_max_ratio t_ramp_ok_us i_ramp_ua
.endc

.end
