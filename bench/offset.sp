gurbq output offset, one mismatch sample a run
.include spice/gurbq_core.spice
.include spice/gurbq_top.spice
.include bench/awake.inc

* INPUT AT VCM
VSIG vin_src 0 {vdda_run/2}
RIN vin_src vin 1k

.control
save vout vin_src
op
let vos_mv = 1000 * (v(vout) - v(vin_src))
print vos_mv
.endc
.end
