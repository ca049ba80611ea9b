gurbq ac response of a mismatched die with the trim code of the corner's nominal die
.include spice/gurbq_core.spice
.include spice/gurbq_top.spice
.include bench/awake.inc
.include bench/search_copy.inc

* INPUT
VSIG vin_src 0 DC {vdda_run/2} AC 1
RIN vin_src vin 1k

.control
save vout search_vout
set search_node = search_vout
.include bench/trim_search.inc

* RESPONSE AT THE CORNER
set response_node = vout
.include bench/measure/sweep.inc
let f3db_mhz = response_3db_hz/1e6
print f3db_mhz
.endc
.end
