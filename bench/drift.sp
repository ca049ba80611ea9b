gurbq cutoff window of the corner's code and the ladder of the nineteen internal codes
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

* WINDOW OF THE CORNER'S CODE
.include bench/measure/window.inc
let drift_span_pct = 100 * (window_high_hz - window_low_hz) / window_reference_hz
let drift_low_pct = 100 * (window_low_hz / window_reference_hz - 1)
let drift_high_pct = 100 * (window_high_hz / window_reference_hz - 1)
let supply_drift_pct = 100 * window_supply_hz / window_reference_hz
print drift_span_pct drift_low_pct drift_high_pct supply_drift_pct

* LADDER AT 27 C AND 1.8 V
let ladder_codes = 19
.include bench/measure/ladder.inc
.endc
.end
