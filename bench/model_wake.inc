* WAKE-UP ON THE CORNER'S PIN CODE
* The deck sets trim after this file. VIN sits 200 mV above VCM.
XSEQ clk rst_n en bias_ok trim0 trim1 trim2 cal auto cmp run ready code0 code1 code2 code3 code4
+ search az1 az2 step vccd 0 gurbq_seq_rtl
VSIG vin_src 0 {vcm_run + 0.2}
RIN vin_src vin 1k
VEN en_src 0 PWL(0 0 1u 0 1.005u {vccd_run})
REN en_src en 1k

.control
save vout vcm vccd en
tran 5n 12u 0 5n
linearize vout vcm vccd en
let half_vccd = v(vccd)[0] / 2
meas tran enable_time when v(en)=$&half_vccd rise=1
let settle_signal = v(vout)
let settle_start = enable_time
let settle_band = 2e-3
let settle_expect = v(vcm)[length(time) - 1] + 0.2
let settle_tolerance = 0.02
.include bench/measure/settle.inc
let t_settle_us = settle_time * 1e6
print t_settle_us
.endc
