* MACRO WITH ITS SEQUENCER AS RTL
* The sequencer's outputs come from ideal bridges, so VCCD carries the macro's own current alone.
.include bench/sequenced.inc
.include bench/search_hold.inc
XSEQ clk rst_n en bias_ok trim0 trim1 trim2 cal auto cmp run ready code0 code1 code2 code3 code4
+ search az1 az2 step vccd 0 gurbq_seq_rtl

* ENABLE AFTER A SLEEP
VEN en_src 0 PWL(0 {en_rest} 2u {en_rest} 2.005u {vccd_run})
REN en_src en 1k

* INPUT AT VCM
VSIG vin_src 0 DC {vdda_run/2} AC 1
RIN vin_src vin 1k

.control
set search_node = vout
.include bench/trim_search.inc

save vdda#branch vccd#branch vccd ready
tran 5n 8.5u 0 5n
let half_vccd = v(vccd)[0] / 2
meas tran ready_time when v(ready)=$&half_vccd rise=1

* Windows of whole clock periods, asleep before EN and awake after READY.
meas tran sleep_vdda avg vdda#branch from=1u to=2u
meas tran sleep_vccd avg vccd#branch from=1u to=2u
let active_start = ready_time + 1e-6
let active_stop = active_start + 2e-6
meas tran active_vdda avg vdda#branch from=$&active_start to=$&active_stop
meas tran active_vccd avg vccd#branch from=$&active_start to=$&active_stop
let i_sleep_macro_ua = -1e6 * (sleep_vdda + sleep_vccd)
let i_active_macro_ua = -1e6 * (active_vdda + active_vccd)
let i_active_vccd_macro_ua = -1e6 * active_vccd
print i_sleep_macro_ua i_active_macro_ua i_active_vccd_macro_ua
.endc
