comparator threshold with no comparator output
* expect error 0
VVCCD vccd 0 1.8
VOUT vout 0 PWL(0 0.87 3.2u 0.87 4.2u 0.97)
R1 vout 0 1k
.control
tran 1n 4.2u 0 1n
let threshold_release = 3.15e-6
let threshold_after = 3.25e-6
.include bench/measure/threshold.inc
print threshold_level_mv
.endc
.end
