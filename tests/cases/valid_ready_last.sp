time to a valid output when READY rises after VOUT has settled
* expect t_valid_us 2.0 0.006
VCCD vccd 0 1.8
VSIG vout 0 PWL(0 0.9 1u 0.9 1.5u 1.1 10u 1.1)
VREADY ready 0 PWL(0 0 2.999u 0 3.001u 1.8 4u 1.8 4.002u 0 5u 0 5.002u 1.8)
R1 vout 0 1k
R2 ready 0 1k
R3 vccd 0 1k
.control
tran 5n 10u 0 5n
linearize vout ready vccd
let settle_signal = v(vout)
let settle_start = 1e-6
let valid_start = 1e-6
let settle_band = 2e-3
let settle_expect = 1.1
let settle_tolerance = 0.02
let valid_ready = v(ready)
.include bench/measure/valid.inc
let t_valid_us = valid_time * 1e6
print t_valid_us
.endc
.end
