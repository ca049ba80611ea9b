gurbq wake-up with VCM at the high end of its range
.include spice/gurbq_core.spice
.include spice/gurbq_top.spice
.include bench/seq_rtl.inc
.include bench/sequenced.inc
.include bench/search_hold.inc

* VCM
* The range runs from 0.45 VDDA to VDDA/1.8, so that a fixed 0.9 V lies inside it from 1.62 to 1.98 V.
* Each end is a deck of its own, because a second transient in one deck settled about 1.8 us later
* than the first.
.param vcm_run = {searching > 0.5 ? vdda_run/2 : vdda_run / 1.8}
.include bench/vcm_wake.inc
.end
