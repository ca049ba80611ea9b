* WAKE-UP AT ONE END OF THE VCM RANGE
* The deck sets vcm_run before this file. VIN sits 200 mV above VCM.
XSEQ clk rst_n en bias_ok trim0 trim1 trim2 cal auto cmp run ready code0 code1 code2 code3 code4
+ search az1 az2 step vccd 0 gurbq_seq_rtl
VSIG vin_src 0 DC {vcm_run + (searching > 0.5 ? 0 : 0.2)} AC 1
RIN vin_src vin 1k
VEN en_src 0 PWL(0 {en_rest} 1u {en_rest} 1.005u {vccd_run})
REN en_src en 1k

.control
set search_node = vout
.include bench/trim_search.inc

save vout vcm vccd ready en
tran 5n 12u 0 5n
linearize vout vcm vccd ready en
let half_vccd = v(vccd)[0] / 2
meas tran enable_time when v(en)=$&half_vccd rise=1
let vcm_end_v = v(vcm)[length(time) - 1]
let settle_signal = v(vout)
let settle_start = enable_time
let settle_band = 2e-3
let settle_expect = vcm_end_v + 0.2
let settle_tolerance = 0.02
let valid_start = enable_time
let valid_ready = v(ready)
.include bench/measure/valid.inc
let t_valid_us = valid_time * 1e6
let t_settle_us = settle_time * 1e6
let t_ready_us = (valid_ready_time - enable_time) * 1e6
let ready_margin_us = t_ready_us - t_settle_us
print vcm_end_v t_valid_us t_settle_us t_ready_us ready_margin_us
.endc
