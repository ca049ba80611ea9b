gurbq supply rejection from VDDA to VOUT with the input at VCM
.include spice/gurbq_core.spice
.include spice/gurbq_top.spice
.include bench/awake.inc

* INPUT
* VIN and VCM come from references of their own, so the ripple reaches VOUT through the macro alone.
* input_offset moves VIN away from VCM outside the search.
.param input_offset = 0
VSIG vin_src 0 DC {vdda_run/2 + (searching > 0.5 ? 0 : input_offset)} AC 1
RIN vin_src vin 1k

.control
save vout
set search_node = vout
.include bench/trim_search.inc

* RIPPLE ON VDDA
alter vsig acmag = 0
alter @vdda[acmag] = 1
set response_node = vout
.include bench/measure/psrr.inc
print psrr_10k_db psrr_1m_db psrr_min_db
.endc
.end
