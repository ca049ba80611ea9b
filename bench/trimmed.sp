gurbq cutoff of a die trimmed on its own pin code, read over supply and temperature
.include spice/gurbq_core.spice
.include spice/gurbq_top.spice
.include bench/awake.inc

* INPUT
VSIG vin_src 0 DC {vcm_run} AC 1
RIN vin_src vin 1k

.control
save vout
set search_node = vout
.include bench/trim_search.inc
.include bench/measure/window.inc
let trimmed_low_mhz = window_low_hz / 1e6
let trimmed_high_mhz = window_high_hz / 1e6
print trimmed_low_mhz trimmed_high_mhz
.endc
.end
