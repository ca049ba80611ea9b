settling time with no signal given
* expect error 0
VSIG vout 0 0.9
R1 vout 0 1k
.control
tran 5n 10u 0 5n
let settle_start = 1e-6
let settle_band = 2e-3
let settle_expect = 1.1
let settle_tolerance = 0.02
.include bench/measure/settle.inc
let t_settle_us = settle_time * 1e6
print t_settle_us
.endc
.end
