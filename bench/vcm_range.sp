gurbq wake-up at the low and high ends of the VCM range
.include spice/gurbq_core.spice
.include spice/gurbq_top.spice
.include bench/seq_rtl.inc
.include bench/sequenced.inc
XSEQ clk rst_n en bias_ok trim0 trim1 trim2 run ready code0 code1 code2 code3 code4 vccd 0 gurbq_seq_rtl
.include bench/search_copy.inc

* ENABLE
VEN en_src 0 PWL(0 0 1u 0 1.005u {vccd_run})
REN en_src en 1k

* INPUT 200 MV ABOVE VCM
VSIG vin_src 0 {vcm_run + 0.2}
RIN vin_src vin 1k

.control
set search_node = search_vout
.include bench/trim_search.inc

* ENDS OF THE RANGE
* VCM runs from 0.45 VDDA to VDDA/1.8, so that a fixed 0.9 V lies inside it from 1.62 to 1.98 V.
let vdda_corner = @vdda[dc]
let vcm_ends = vector(2)
let vcm_ends[0] = 0.45 * vdda_corner
let vcm_ends[1] = vdda_corner / 1.8
let end_index = 0
while end_index < 2
  let vcm_end_v = vcm_ends[end_index]
  alterparam vcm_run = $&vcm_end_v
  reset
  save vout vcm vccd ready en
  tran 5n 12u 0 5n
  linearize vout vcm vccd ready en
  let half_vccd = v(vccd)[0] / 2
  meas tran enable_time when v(en)=$&half_vccd rise=1
  let settle_signal = v(vout)
  let settle_start = enable_time
  let valid_start = enable_time
  let settle_band = 2e-3
  let settle_expect = v(vcm)[length(time) - 1] + 0.2
  let settle_tolerance = 0.02
.include bench/measure/valid.inc
  let t_valid_us = valid_time * 1e6
  let t_settle_us = settle_time * 1e6
  let t_ready_us = (valid_ready_time - enable_time) * 1e6
  print vcm_end_v t_valid_us t_settle_us t_ready_us
  destroy all
  let end_index = end_index + 1
end
.endc
.end
