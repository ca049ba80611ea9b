gurbq clamp and driver bench
.include spice/gurbq_drv.spice
.include spice/gurbq_clamp.spice

* SUPPLIES
Vvdda vdda 0 {vdd}
Vvccd vccd 0 {vccd}
Vcm vcm_source 0 {vdd/2}
Rcm vcm_source vcm 2k

* INPUTS
* The first 3.2 us count through every EN, RUN, TRIM combination in 100 ns slots.
* Then EN stays high with the clamps held until RUN releases them at 4.8 us,
* and sleep follows at 5.4 us with TRIM at code 7 and, from 6.9 us, code 0.
Ven en_source 0 PWL(0 0 1.6u 0 1.605u {vccd} 5.4u {vccd} 5.405u 0)
Vrun_count run_count 0 PULSE(0 {vccd} 800n 5n 5n 795n 1.6u 2)
Vrun run_source run_count PWL(0 0 4.8u 0 4.805u {vccd} 5.4u {vccd} 5.405u 0)
Vtrim0_count trim0_count 0 PULSE(0 {vccd} 100n 5n 5n 95n 200n 16)
Vtrim1_count trim1_count 0 PULSE(0 {vccd} 200n 5n 5n 195n 400n 8)
Vtrim2_count trim2_count 0 PULSE(0 {vccd} 400n 5n 5n 395n 800n 4)
Vtrim0 trim0_source trim0_count PWL(0 0 3.2u 0 3.205u {vccd} 6.9u {vccd} 6.905u 0)
Vtrim1 trim1_source trim1_count PWL(0 0 3.2u 0 3.205u {vccd} 6.9u {vccd} 6.905u 0)
Vtrim2 trim2_source trim2_count PWL(0 0 3.2u 0 3.205u {vccd} 6.9u {vccd} 6.905u 0)
Vbias_ok bias_ok_source 0 PULSE(0 {vdd} 300n 5n 5n 295n 600n 5)
Ren en_source en 1k
Rrun run_source run 1k
Rtrim0 trim0_source trim0 1k
Rtrim1 trim1_source trim1 1k
Rtrim2 trim2_source trim2 1k
Rbias_ok bias_ok_source bias_ok_a 1k

* DEVICES UNDER TEST
Xdrv vdda vccd 0 en run trim0 trim1 trim2 bias_ok_a bias_ok pd pd_b clamp clamp_b
+ th0 th1 th2 th3 th4 th5 th6 gurbq_drv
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
Cbias_ok bias_ok 0 10f

* TEST CURRENTS
Ivx 0 vx PWL(0 0 3.4u 0 3.41u 0.5u 3.7u 0.5u 3.71u 0 4.2u 0 4.22u 6u 4.5u 6u 4.52u 0)
Ivout 0 vout PWL(0 0 3.8u 0 3.81u 0.5u 4.1u 0.5u 4.11u 0)

* EXPECTED LOGIC
Ben en_bit 0 V = u(v(en_source) - vccd/2)
Brun_bit run_bit 0 V = u(v(run_source) - vccd/2)
Bcode code 0 V = u(v(trim0_source) - vccd/2) + 2*u(v(trim1_source) - vccd/2) + 4*u(v(trim2_source) - vccd/2)
Bbias_ok_bit bias_ok_bit 0 V = u(v(bias_ok_source) - vdd/2)

* WRONG OUTPUTS
* An output counts as wrong unless it is within 10% of the rail it should sit at.
.func wrong(expected, level, supply) {expected*u(0.9*supply - level) + (1 - expected)*u(level - 0.1*supply)}
Bwrong wrong 0 V = wrong(1 - v(en_bit), v(pd), vdd) + wrong(v(en_bit), v(pd_b), vdd)
+ + wrong(1 - v(en_bit)*v(run_bit), v(clamp), vdd) + wrong(v(en_bit)*v(run_bit), v(clamp_b), vdd)
+ + wrong(u(v(code) - 0.5), v(th0), vdd) + wrong(u(v(code) - 1.5), v(th1), vdd)
+ + wrong(u(v(code) - 2.5), v(th2), vdd) + wrong(u(v(code) - 3.5), v(th3), vdd)
+ + wrong(u(v(code) - 4.5), v(th4), vdd) + wrong(u(v(code) - 5.5), v(th5), vdd)
+ + wrong(u(v(code) - 6.5), v(th6), vdd) + wrong(v(bias_ok_bit), v(bias_ok), vccd)

* SLOT SAMPLING
* Each slot is sampled by a window with 5 ns of area just before the next edge.
Vwindow window 0 PULSE(0 1 88n 1n 1n 4n 100n 32)
Bsampled sampled 0 V = v(wrong)*v(window)

* The release step is a fraction of a millivolt on 0.9 V, and the default reltol
* leaves about 0.6 mV of integration error on VX, so it is tightened here.
.options reltol=1e-4
.tran 1n 8.3u

* TRUTH TABLE
.meas tran drv_errors integ par('v(sampled)/5n') from=0 to=3.2u

* CLAMP RESISTANCE
.meas tran ron_vx_ohm find par('(v(vx) - v(vcm))/0.5u') at=3.69u
.meas tran ron_vout_ohm find par('(v(vout) - v(vcm))/0.5u') at=4.09u

* HOLD AGAINST 6 UA
.meas tran vx_err_mv find par('1000*(v(vx) - v(vcm))') at=4.49u

* RELEASE
* VX and VOUT have settled on VCM well before RUN rises at 4.8 us.
.meas tran inj_mv find par('1000*(v(vx) - v(vcm_source))') at=5.1u
.meas tran inj_vout_mv find par('1000*(v(vout) - v(vcm_source))') at=5.1u

* SLEEP
.meas tran i_sleep_ua avg par('-1e6*(i(Vvdda) + i(Vvccd))') from=6u to=6.8u
.meas tran i_sleep_code0_ua avg par('-1e6*(i(Vvdda) + i(Vvccd))') from=7.4u to=8.2u
.end
