* SUPPLIES
* searching = 1 runs at 27 C and 1.8 V for the trim search, on the macro itself or on the search copy.
.param searching = 0
.param code = 4
.param vdd_corner = {vdd}
.param vccd_corner = {vccd}
.param vdda_run = {searching > 0.5 ? 1.8 : vdd_corner}
.param vccd_run = {searching > 0.5 ? 1.8 : vccd_corner}
VDDA vdda 0 {vdda_run}
VCCD vccd 0 {vccd_run}

* REFERENCE BUFFER
VCMSRC vcm_src 0 {vdda_run/2}
RCM vcm_src vcm 2k

* TRIM PINS
VTRIM0 trim0 0 {vccd_run*(code - 2*floor(code/2))}
VTRIM1 trim1 0 {vccd_run*(floor(code/2) - 2*floor(code/4))}
VTRIM2 trim2 0 {vccd_run*floor(code/4)}
