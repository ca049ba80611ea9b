comparator threshold where CMP never rises after the step
* expect error 0
VVCCD vccd 0 1.8
VOUT vout 0 PWL(0 0.87 3.2u 0.87 4.2u 0.97)
VCMP cmp 0 PWL(0 0 3.1u 0 3.105u 1.8 3.2u 1.8 3.205u 0)
R1 vout 0 1k
R2 cmp 0 1k
.control
tran 1n 4.2u 0 1n
let threshold_release = 3.15e-6
let threshold_after = 3.25e-6
.include bench/measure/threshold.inc
print threshold_level_mv
.endc
.end
