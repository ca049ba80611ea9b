.include bench/code_bus.inc

* SUPPLIES
* searching = 1 runs at 27 C and 1.8 V for the trim search on the macro itself,
* and reading = 1 runs VDDA at vdd_reading for a drift window. trim is the pin code and code the
* internal code that the sequencer makes of it.
.param searching = 0
.param reading = 0
.param vdd_reading = 1.8
.param trim = 4
.param code = {2*trim + 2}
.param vdd_corner = {vdd}
.param vccd_corner = {vccd}
.param vdda_run = {searching > 0.5 ? 1.8 : reading > 0.5 ? vdd_reading : vdd_corner}
.param vccd_run = {searching > 0.5 ? 1.8 : vccd_corner}
.param vcm_run = {vdda_run/2}
VDDA vdda 0 {vdda_run}
VCCD vccd 0 {vccd_run}

* REFERENCE BUFFER
VCMSRC vcm_src 0 {vcm_run}
RCM vcm_src vcm 2k
