gurbq_bias block bench
.include spice/gurbq_bias.spice

* SUPPLY AND CONTROLS
VDDA vdda 0 {vdd}
VPD pd_src 0 PWL(0 {vdd} 1u {vdd} 1.01u 0)
VPDB pdb_src 0 PWL(0 0 1u 0 1.01u {vdd})
RPD pd_src pd 1k
RPDB pdb_src pdb 1k

* TRIM LINES
* Code 10 during start-up, then codes 0 to 18 in 2 us windows; TH_j high means code > j.
VTH0 th0_src 0 PWL(0 {vdd} 5.0u {vdd} 5.01u 0 7.0u 0 7.01u {vdd})
RTH0 th0_src th0 1k
VTH1 th1_src 0 PWL(0 {vdd} 5.0u {vdd} 5.01u 0 9.0u 0 9.01u {vdd})
RTH1 th1_src th1 1k
VTH2 th2_src 0 PWL(0 {vdd} 5.0u {vdd} 5.01u 0 11.0u 0 11.01u {vdd})
RTH2 th2_src th2 1k
VTH3 th3_src 0 PWL(0 {vdd} 5.0u {vdd} 5.01u 0 13.0u 0 13.01u {vdd})
RTH3 th3_src th3 1k
VTH4 th4_src 0 PWL(0 {vdd} 5.0u {vdd} 5.01u 0 15.0u 0 15.01u {vdd})
RTH4 th4_src th4 1k
VTH5 th5_src 0 PWL(0 {vdd} 5.0u {vdd} 5.01u 0 17.0u 0 17.01u {vdd})
RTH5 th5_src th5 1k
VTH6 th6_src 0 PWL(0 {vdd} 5.0u {vdd} 5.01u 0 19.0u 0 19.01u {vdd})
RTH6 th6_src th6 1k
VTH7 th7_src 0 PWL(0 {vdd} 5.0u {vdd} 5.01u 0 21.0u 0 21.01u {vdd})
RTH7 th7_src th7 1k
VTH8 th8_src 0 PWL(0 {vdd} 5.0u {vdd} 5.01u 0 23.0u 0 23.01u {vdd})
RTH8 th8_src th8 1k
VTH9 th9_src 0 PWL(0 {vdd} 5.0u {vdd} 5.01u 0 25.0u 0 25.01u {vdd})
RTH9 th9_src th9 1k
VTH10 th10_src 0 PWL(0 0 27.0u 0 27.01u {vdd})
RTH10 th10_src th10 1k
VTH11 th11_src 0 PWL(0 0 29.0u 0 29.01u {vdd})
RTH11 th11_src th11 1k
VTH12 th12_src 0 PWL(0 0 31.0u 0 31.01u {vdd})
RTH12 th12_src th12 1k
VTH13 th13_src 0 PWL(0 0 33.0u 0 33.01u {vdd})
RTH13 th13_src th13 1k
VTH14 th14_src 0 PWL(0 0 35.0u 0 35.01u {vdd})
RTH14 th14_src th14 1k
VTH15 th15_src 0 PWL(0 0 37.0u 0 37.01u {vdd})
RTH15 th15_src th15 1k
VTH16 th16_src 0 PWL(0 0 39.0u 0 39.01u {vdd})
RTH16 th16_src th16 1k
VTH17 th17_src 0 PWL(0 0 41.0u 0 41.01u {vdd})
RTH17 th17_src th17 1k

.option method=gear

* DEVICE UNDER TEST
XBIAS vdda 0 ib1 ib2 pd pdb th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17
+ bias_ok gurbq_bias
CBIAS_OK bias_ok 0 5f

* OTA TAIL STAND-INS
VIB1 ib1 tail1 0
VIB2 ib2 tail2 0
XTAIL1 tail1 tail1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL2 tail2 tail2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SUPPLY RAMP CASE
* A second copy starts from VDDA rising from 0 in 10 us with PD low and code 10.
VRAMP vramp 0 PWL(0 0 10u {vdd})
VRB1 ramp_ib1 ramp_tail1 0
XRAMP vramp 0 ramp_ib1 ramp_ib2 0 vramp vramp vramp vramp vramp vramp vramp vramp vramp vramp vramp
+ 0 0 0 0 0 0 0 0 ramp_ok gurbq_bias
CRAMP_OK ramp_ok 0 5f
XRTAIL1 ramp_tail1 ramp_tail1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRTAIL2 ramp_ib2 ramp_ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save vdda vdda#branch vib1#branch vib2#branch bias_ok vrb1#branch ramp_ok
tran 2n 43u 0 10n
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
let i_code8_ua = mean(i(vib1)[11350,11490]) * 1e6
let i_code9_ua = mean(i(vib1)[12350,12490]) * 1e6
let i_code10_ua = mean(i(vib1)[13350,13490]) * 1e6
let i_code11_ua = mean(i(vib1)[14350,14490]) * 1e6
let i_code12_ua = mean(i(vib1)[15350,15490]) * 1e6
let i_code13_ua = mean(i(vib1)[16350,16490]) * 1e6
let i_code14_ua = mean(i(vib1)[17350,17490]) * 1e6
let i_code15_ua = mean(i(vib1)[18350,18490]) * 1e6
let i_code16_ua = mean(i(vib1)[19350,19490]) * 1e6
let i_code17_ua = mean(i(vib1)[20350,20490]) * 1e6
let i_code18_ua = mean(i(vib1)[21350,21490]) * 1e6
compose table values i_code0_ua i_code1_ua i_code2_ua i_code3_ua i_code4_ua i_code5_ua i_code6_ua i_code7_ua i_code8_ua i_code9_ua
+ i_code10_ua i_code11_ua i_code12_ua i_code13_ua i_code14_ua i_code15_ua i_code16_ua i_code17_ua i_code18_ua
let step_min_ratio = table[1] / table[0]
let step_max_ratio = step_min_ratio
let code = 2
while code < 19
  let step = table[code] / table[code - 1]
  let step_min_ratio = step lt step_min_ratio ? step : step_min_ratio
  let step_max_ratio = step gt step_max_ratio ? step : step_max_ratio
  let code = code + 1
end

* SUPPLY RAMP
let below = ramp_ok le vhalf
let t_ramp_ok_us = vecmin(time + below) * 1e6
let i_ramp_ua = mean(i(vrb1)[11350,11490]) * 1e6

print i_sleep_ua i_active_ua t_start_us t_ok_us
print i_code0_ua i_code1_ua i_code2_ua i_code3_ua i_code4_ua i_code5_ua i_code6_ua i_code7_ua i_code8_ua i_code9_ua
print i_code10_ua i_code11_ua i_code12_ua i_code13_ua i_code14_ua i_code15_ua i_code16_ua i_code17_ua i_code18_ua
print step_min_ratio step_max_ratio t_ramp_ok_us i_ramp_ua
.endc

.end
