gurbq trim search against CLK, woken and run by the sequencer, and the cutoff of the code it keeps
.include spice/gurbq_core.spice
.include spice/gurbq_top.spice
.include bench/seq_rtl.inc
.include bench/sequenced.inc
.include bench/search_hold.inc
XSEQ clk rst_n en bias_ok trim0 trim1 trim2 cal auto cmp run ready code0 code1 code2 code3 code4
+ search az1 az2 step vccd 0 gurbq_seq_rtl

* ENABLE AND CAL
* AUTO is high, so the macro wakes on its pin code and keeps the searched code afterwards. CAL
* rises 1 us after READY.
.param auto = 1
.param cal_time = 5u
.param en_held = {hold > 0.5 ? vccd_run : 0}
VEN en_src 0 PWL(0 {en_held} 1u {en_held} 1.005u {vccd_run})
REN en_src en 1k

* INPUT 200 MV ABOVE VCM
VSIG vin_src 0 DC {vcm_run + 0.2} AC 1
RIN vin_src vin 1k

.control
* SEARCH WITH THE SEQUENCER
save vout vcm vccd cal ready code0 code1 code2 code3 code4
tran 5n 25u 0 5n
linearize vout vcm vccd cal ready code0 code1 code2 code3 code4
let half_vccd = v(vccd)[0] / 2
meas tran cal_rise when v(cal)=$&half_vccd rise=1
meas tran ready_drop when v(ready)=$&half_vccd fall=1 td=$&cal_rise
meas tran ready_back when v(ready)=$&half_vccd rise=1 td=$&cal_rise
let last = length(time) - 1
let search_code = (v(code0)[last] gt half_vccd) + 2*(v(code1)[last] gt half_vccd) + 4*(v(code2)[last] gt half_vccd)
let search_code = search_code + 8*(v(code3)[last] gt half_vccd) + 16*(v(code4)[last] gt half_vccd)
let settle_signal = v(vout)
let settle_start = cal_rise
let settle_band = 2e-3
let settle_expect = v(vcm)[last] + 0.2
let settle_tolerance = 0.02
.include bench/measure/settle.inc
let search_time_us = (ready_back - cal_rise) * 1e6
let ready_drop_ns = (ready_drop - cal_rise) * 1e9
let search_ready_margin_us = search_time_us - settle_time * 1e6
print search_code search_time_us ready_drop_ns search_ready_margin_us
set found_code = "$&search_code"
destroy all

* SAME DECISIONS WITH THE PINS HELD
alterparam hold = 1
.include bench/search_steps.inc
let search_agreement = $found_code - step_code
print search_agreement

* CUTOFF ON THE SEARCHED CODE
alterparam code = $found_code
reset
set response_node = vout
.include bench/measure/sweep.inc
let searched_f3db_mhz = response_3db_hz / 1e6
print searched_f3db_mhz
.endc
.end
