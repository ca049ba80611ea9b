gurbq cutoff of the bench's own die on the code that the search's decisions find at the corner
.include spice/gurbq_core.spice
.include spice/gurbq_top.spice
.include bench/awake.inc

* INPUT
VSIG vin_src 0 DC {vcm_run} AC 1
RIN vin_src vin 1k

.control
save vout cmp vccd
set search_node = vout

* SEARCH AND CUTOFF AT THE CORNER
.include bench/search_steps.inc
set response_node = vout
.include bench/measure/sweep.inc
let die_code = step_code
let die_f3db_mhz = response_3db_hz / 1e6
print die_code die_f3db_mhz
.endc
.end
