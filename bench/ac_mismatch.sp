gurbq ac response of a mismatched die with the trim code of the corner's nominal die
.include spice/gurbq_core.spice
.include spice/gurbq_top.spice
.include bench/awake.inc

* INPUT
VSIG vin_src 0 DC {vdda_run/2} AC 1
RIN vin_src vin 1k

.control
save vout
set search_node = vout

* SEARCH ON THE NOMINAL DIE
* The kit's mismatch switch is off during the search, so the code is the corner's own. The run keeps
* its sample's draws, which come back with the switch.
alterparam MC_MM_SWITCH = 0
.include bench/trim_search.inc
alterparam MC_MM_SWITCH = 1
reset

* RESPONSE AT THE CORNER
set response_node = vout
.include bench/measure/sweep.inc
let f3db_mhz = response_3db_hz/1e6
print f3db_mhz
.endc
.end
