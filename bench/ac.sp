gurbq ac response with the trim code of the process corner
.include spice/gurbq_core.spice
.include spice/gurbq_top.spice
.include bench/awake.inc

* INPUT
VSIG vin_src 0 DC {vdda_run/2} AC 1
RIN vin_src vin 1k

.control
save vout
set search_node = vout
.include bench/trim_search.inc

* RESPONSE AT THE CORNER
set response_node = vout
.include bench/measure/sweep.inc
let gain_10k_db = response_10k_db
let peaking_db = response_peaking_db
let f3db_mhz = response_3db_hz/1e6
let cutoff_deviation_pct = 100 * (f3db_mhz - 1)
print gain_10k_db peaking_db f3db_mhz cutoff_deviation_pct
.endc
.end
