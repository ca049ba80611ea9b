gurbq clamp and driver bench
.include spice/gurbq_drv.spice
.include spice/gurbq_clamp.spice

* SUPPLIES
Vvdda vdda 0 {vdd}
Vvccd vccd 0 {vccd}
Vcm vcm_source 0 {vdd/2}
Rcm vcm_source vcm 2k

* INPUTS
* The first 12.8 us count through every EN, RUN and CODE combination in 100 ns slots, codes 19
* to 31 included, which never occur. Then EN stays high with the clamps held until RUN releases
* them at 14.4 us, and sleep follows at 15 us with CODE at 18 and, from 16.5 us, at 0.
Ven en_source 0 PWL(0 0 6.4u 0 6.405u {vccd} 15u {vccd} 15.005u 0)
Vrun_count run_count 0 PULSE(0 {vccd} 3.2u 5n 5n 3.195u 6.4u 2)
Vrun run_source run_count PWL(0 0 14.4u 0 14.405u {vccd} 15u {vccd} 15.005u 0)
Vcode0 code0_source 0 PULSE(0 {vccd} 100n 5n 5n 95n 200n 64)
Vcode1_count code1_count 0 PULSE(0 {vccd} 200n 5n 5n 195n 400n 32)
Vcode2 code2_source 0 PULSE(0 {vccd} 400n 5n 5n 395n 800n 16)
Vcode3 code3_source 0 PULSE(0 {vccd} 800n 5n 5n 795n 1.6u 8)
Vcode4_count code4_count 0 PULSE(0 {vccd} 1.6u 5n 5n 1.595u 3.2u 4)
Vcode1 code1_source code1_count PWL(0 0 12.8u 0 12.805u {vccd} 16.5u {vccd} 16.505u 0)
Vcode4 code4_source code4_count PWL(0 0 12.8u 0 12.805u {vccd} 16.5u {vccd} 16.505u 0)
Vbias_ok bias_ok_source 0 PULSE(0 {vdd} 300n 5n 5n 295n 600n 21)
Ren en_source en 1k
Rrun run_source run 1k
Rcode0 code0_source code0 1k
Rcode1 code1_source code1 1k
Rcode2 code2_source code2 1k
Rcode3 code3_source code3 1k
Rcode4 code4_source code4 1k
Rbias_ok bias_ok_source bias_ok_a 1k

* DEVICES UNDER TEST
Xdrv vdda vccd 0 en run code0 code1 code2 code3 code4 bias_ok_a bias_ok pd pd_b clamp clamp_b
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 gurbq_drv
Xclamp vx vout vcm clamp clamp_b vdda 0 gurbq_clamp
C1 vx 0 6p
C2 vout 0 3p
Cclamp clamp 0 10f
Cpd pd 0 30f
Cpd_b pd_b 0 30f
Cth0 th0 0 10f
Cth1 th1 0 10f
Cth2 th2 0 10f
Cth3 th3 0 10f
Cth4 th4 0 10f
Cth5 th5 0 10f
Cth6 th6 0 10f
Cth7 th7 0 10f
Cth8 th8 0 10f
Cth9 th9 0 10f
Cth10 th10 0 10f
Cth11 th11 0 10f
Cth12 th12 0 10f
Cth13 th13 0 10f
Cth14 th14 0 10f
Cth15 th15 0 10f
Cth16 th16 0 10f
Cth17 th17 0 10f
Cbias_ok bias_ok 0 10f

* TEST CURRENTS
Ivx 0 vx PWL(0 0 13u 0 13.01u 0.5u 13.3u 0.5u 13.31u 0 13.8u 0 13.82u 6u 14.1u 6u 14.12u 0)
Ivout 0 vout PWL(0 0 13.4u 0 13.41u 0.5u 13.7u 0.5u 13.71u 0)

* EXPECTED LOGIC
Ben en_bit 0 V = u(v(en_source) - vccd/2)
Brun_bit run_bit 0 V = u(v(run_source) - vccd/2)
Bcode code 0 V = u(v(code0_source) - vccd/2) + 2*u(v(code1_source) - vccd/2) + 4*u(v(code2_source) - vccd/2)
+ + 8*u(v(code3_source) - vccd/2) + 16*u(v(code4_source) - vccd/2)
Bbias_ok_bit bias_ok_bit 0 V = u(v(bias_ok_source) - vdd/2)

* WRONG OUTPUTS
* An output counts as wrong unless it is within 10% of the rail it should sit at. TH_j should
* sit high while the code is above j, for codes 0 to 18. Above 18 the lines are free, but at
* every code a line that is high above one that is low counts as wrong.
.func wrong(expected, level, supply) {expected*u(0.9*supply - level) + (1 - expected)*u(level - 0.1*supply)}
.func th_wrong(j, level) {u(18.5 - v(code))*wrong(u(v(code) - j - 0.5), level, vdd)}
.func unordered(lower, upper) {u(upper - vdd/2)*u(vdd/2 - lower)}
Bwrong wrong 0 V = wrong(1 - v(en_bit), v(pd), vdd) + wrong(v(en_bit), v(pd_b), vdd)
+ + wrong(1 - v(en_bit)*v(run_bit), v(clamp), vdd) + wrong(v(en_bit)*v(run_bit), v(clamp_b), vdd)
+ + wrong(v(bias_ok_bit), v(bias_ok), vccd)
+ + th_wrong(0, v(th0)) + th_wrong(1, v(th1)) + th_wrong(2, v(th2)) + th_wrong(3, v(th3))
+ + th_wrong(4, v(th4)) + th_wrong(5, v(th5)) + th_wrong(6, v(th6)) + th_wrong(7, v(th7))
+ + th_wrong(8, v(th8)) + th_wrong(9, v(th9)) + th_wrong(10, v(th10)) + th_wrong(11, v(th11))
+ + th_wrong(12, v(th12)) + th_wrong(13, v(th13)) + th_wrong(14, v(th14)) + th_wrong(15, v(th15))
+ + th_wrong(16, v(th16)) + th_wrong(17, v(th17))
+ + unordered(v(th0), v(th1)) + unordered(v(th1), v(th2)) + unordered(v(th2), v(th3))
+ + unordered(v(th3), v(th4)) + unordered(v(th4), v(th5)) + unordered(v(th5), v(th6))
+ + unordered(v(th6), v(th7)) + unordered(v(th7), v(th8)) + unordered(v(th8), v(th9))
+ + unordered(v(th9), v(th10)) + unordered(v(th10), v(th11)) + unordered(v(th11), v(th12))
+ + unordered(v(th12), v(th13)) + unordered(v(th13), v(th14)) + unordered(v(th14), v(th15))
+ + unordered(v(th15), v(th16)) + unordered(v(th16), v(th17))

* SLOT SAMPLING
* Each slot is sampled by a window with 5 ns of area just before the next edge.
Vwindow window 0 PULSE(0 1 88n 1n 1n 4n 100n 128)
Bsampled sampled 0 V = v(wrong)*v(window)

* The release step is a fraction of a millivolt on 0.9 V, and the default reltol
* leaves about 0.6 mV of integration error on VX, so it is tightened here.
.options reltol=1e-4
.tran 1n 17.9u

* TRUTH TABLE
.meas tran drv_errors integ par('v(sampled)/5n') from=0 to=12.8u

* CLAMP RESISTANCE
.meas tran ron_vx_ohm find par('(v(vx) - v(vcm))/0.5u') at=13.29u
.meas tran ron_vout_ohm find par('(v(vout) - v(vcm))/0.5u') at=13.69u

* HOLD AGAINST 6 UA
.meas tran vx_err_mv find par('1000*(v(vx) - v(vcm))') at=14.09u

* RELEASE
* VX and VOUT have settled on VCM well before RUN rises at 14.4 us.
.meas tran inj_mv find par('1000*(v(vx) - v(vcm_source))') at=14.7u
.meas tran inj_vout_mv find par('1000*(v(vout) - v(vcm_source))') at=14.7u

* SLEEP
.meas tran i_sleep_ua avg par('-1e6*(i(Vvdda) + i(Vvccd))') from=15.6u to=16.4u
.meas tran i_sleep_code0_ua avg par('-1e6*(i(Vvdda) + i(Vvccd))') from=17u to=17.8u
.end
