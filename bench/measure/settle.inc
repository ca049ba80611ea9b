* SETTLING TIME OF SETTLE_SIGNAL
* Needs settle_start, settle_band, settle_expect and settle_tolerance, and leaves settle_time.
* An output that ends away from settle_expect never settled, so it gets a settling time of 1 s.
let settle_final = settle_signal[length(settle_signal) - 1]
let settle_outside = abs(settle_signal - settle_final) gt settle_band
let settle_last = vecmax(settle_outside * time)
let settle_time = settle_last - settle_start
if abs(settle_final - settle_expect) gt settle_tolerance
  let settle_time = 1
end
