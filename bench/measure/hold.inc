* LARGEST OUTPUT ERROR WHILE READY IS HIGH
* Needs a uniformly sampled plot with v(vout), v(vdda), v(vccd) and v(ready), and hold_dip (1 when
* VDDA dips after a wake-up). Leaves hold_error_mv against the mean of the last microsecond, or
* 1000 mV when READY is low at the end, VOUT has not settled or settled away from VDDA/2 + 0.2 V,
* VDDA never reached 0 V, or READY never rose before a dip. Leaves hold_vdda_at_ready_v, the lowest
* VDDA seen with READY high, or 10 V if READY never rose.
let hold_run_end = time[length(time) - 1]
let hold_tail_start = hold_run_end - 1e-6
meas tran hold_settled_v avg v(vout) from=$&hold_tail_start to=$&hold_run_end
meas tran hold_tail_max max v(vout) from=$&hold_tail_start to=$&hold_run_end
meas tran hold_tail_min min v(vout) from=$&hold_tail_start to=$&hold_run_end
let hold_ready_high = v(ready) gt (v(vccd)[0] / 2)
let hold_error_mv = 1000 * vecmax(abs(v(vout) - hold_settled_v) * hold_ready_high)
let hold_expected_v = v(vdda)[length(time) - 1] / 2 + 0.2
if hold_ready_high[length(time) - 1] lt 0.5
  echo "READY is low at the end"
  let hold_error_mv = 1000
end
if hold_tail_max - hold_tail_min gt 0.5e-3
  echo "VOUT has not settled at the end"
  let hold_error_mv = 1000
end
if abs(hold_settled_v - hold_expected_v) gt 0.05
  echo "VOUT settled away from its input"
  let hold_error_mv = 1000
end
if vecmin(v(vdda)) gt 0.1
  echo "VDDA never fell to 0 V"
  let hold_error_mv = 1000
end
if hold_dip gt 0.5
  let hold_dip_bottom = vecmin(time + 1 * (v(vdda) gt 0.1))
  if vecmax(hold_ready_high * (time lt hold_dip_bottom)) lt 0.5
    echo "READY never rose before the dip"
    let hold_error_mv = 1000
  end
end
let hold_vdda_at_ready_v = vecmin(v(vdda) + 10 * (1 - hold_ready_high))
