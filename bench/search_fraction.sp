gurbq step fraction at the search's sampling edge against the cutoff of each internal code
.include spice/gurbq_core.spice
.include spice/gurbq_top.spice
.include bench/awake.inc

* INPUT
VSIG vin_src 0 DC {vcm_run} AC 1
RIN vin_src vin 1k

.control
let first_code = 2
let last_code = 18
save vout cmp vccd xtop.xsearch.v_low xtop.xsearch.v_high xtop.xsearch.v_thr
let fraction_code = first_code
let step_fraction = 0
let tap_fraction = 0
let fraction_cmp = 0
while fraction_code <= last_code
  alterparam code = $&fraction_code
  alterparam hold_search = 1
  reset
  tran 1n 620n 0 1n
  meas tran fraction_start find v(vout) at=300n
  meas tran fraction_end find v(vout) at=599.7n
  meas tran fraction_low find v(xtop.xsearch.v_low) at=300n
  meas tran fraction_high find v(xtop.xsearch.v_high) at=300n
  meas tran fraction_thr find v(xtop.xsearch.v_thr) at=100n
  meas tran fraction_sampled find v(cmp) at=599.7n
  let fraction_cmp = fraction_sampled
  let step_fraction = (fraction_end - fraction_start) / (fraction_high - fraction_low)
  let tap_fraction = (fraction_thr - fraction_low) / (fraction_high - fraction_low)
  destroy all
  alterparam hold_search = 0
  reset
  set response_node = vout
.include bench/measure/sweep.inc
  echo "fraction code $&fraction_code cutoff $&response_3db_hz step_fraction $&step_fraction tap $&tap_fraction cmp $&fraction_cmp"
  destroy all
  let fraction_code = fraction_code + 1
end
.endc
.end
