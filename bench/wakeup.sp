gurbq wake-up from sleep to within 2 mV of the final output
.include spice/gurbq_core.spice
.include spice/gurbq_top.spice
.include bench/seq_rtl.inc
.include bench/sequenced.inc
.include bench/search_hold.inc
XSEQ clk rst_n en bias_ok trim0 trim1 trim2 cal auto cmp run ready code0 code1 code2 code3 code4
+ search az1 az2 step vccd 0 gurbq_seq_rtl

* ENABLE
VEN en_src 0 PWL(0 {en_rest} 1u {en_rest} 1.005u {vccd_run})
REN en_src en 1k

* INPUT 200 MV ABOVE VCM
VSIG vin_src 0 DC {vdda_run/2 + (searching > 0.5 ? 0 : 0.2)} AC 1
RIN vin_src vin 1k

.control
set search_node = vout
.include bench/trim_search.inc

* WAKE-UP
save vout vcm vccd xtop.vx run ready en
tran 5n 12u 0 5n
linearize vout vcm vccd xtop.vx run ready en
let half_vccd = v(vccd)[0] / 2
meas tran enable_time when v(en)=$&half_vccd rise=1
meas tran run_time when v(run)=$&half_vccd rise=1
meas tran ready_time when v(ready)=$&half_vccd rise=1
meas tran vx_hold find v(xtop.vx) at=$&run_time
meas tran vcm_hold find v(vcm) at=$&run_time
let settle_signal = v(vout)
let settle_start = enable_time
let settle_band = 2e-3
let settle_expect = v(vcm)[length(time) - 1] + 0.2
let settle_tolerance = 0.02
.include bench/measure/settle.inc
let t_wake_us = settle_time * 1e6
let t_run_us = (run_time - enable_time) * 1e6
let t_ready_us = (ready_time - enable_time) * 1e6
let vx_hold_mv = 1000 * (vx_hold - vcm_hold)
print t_wake_us t_run_us t_ready_us vx_hold_mv
.endc
.end
