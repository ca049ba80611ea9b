settling time of a step that ends with an overshoot
* expect t_settle_us 1.795 0.006
VSIG vout 0 PWL(0 0.9 1u 0.9 2u 1.1 2.5u 1.105 3u 1.1 10u 1.1)
R1 vout 0 1k
.control
tran 5n 10u 0 5n
linearize vout
let settle_signal = v(vout)
let settle_start = 1e-6
let settle_band = 2e-3
let settle_expect = 1.1
let settle_tolerance = 0.02
.include bench/measure/settle.inc
let t_settle_us = settle_time * 1e6
print t_settle_us
.endc
.end
