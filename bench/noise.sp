gurbq output noise from 1 kHz to 10 MHz, an estimate from .noise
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

noise v(vout) VSIG dec 50 1e3 10e6
setplot noise2
let vn_uvrms = onoise_total * 1e6
print vn_uvrms
.endc
.end
