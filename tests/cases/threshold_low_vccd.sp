comparator threshold with a slow CMP edge on a 1.62 V VCCD
* expect threshold_level_mv 45.0 0.05
VVCCD vccd 0 1.62
VOUT vout 0 PWL(0 0.78 3.2u 0.78 4.2u 0.88)
VCMP cmp 0 PWL(0 0 3.6u 0 3.7u 1.62)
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
