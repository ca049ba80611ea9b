* CUTOFF ON TRANSISTORS
* As the ac bench: the code is found at 27 C and 1.8 V, and the cutoff is taken at the corner.
.include bench/awake.inc

VSIG vin_src 0 DC {vdda_run/2} AC 1
RIN vin_src vin 1k

.control
save vout
set search_node = vout
.include bench/trim_search.inc

set response_node = vout
.include bench/measure/sweep.inc
print response_3db_hz
.endc
