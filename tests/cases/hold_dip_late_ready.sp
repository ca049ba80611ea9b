hold measure, READY first rising after the dip
* expect hold_error_mv 1000 0
VOUT vout 0 PWL(0 1.1 10u 1.1)
VREADY ready 0 PWL(0 0 7u 0 7.005u 1.8)
VDDA vdda 0 PWL(0 1.8 4u 1.8 5u 0 6u 0 6.5u 1.8)
VCCD vccd 0 1.8
R1 vout 0 1k
R2 ready 0 1k
R3 vdda 0 1k
.control
tran 5n 10u 0 5n
linearize vout vdda vccd ready
let hold_dip = 1
.include bench/measure/hold.inc
print hold_error_mv hold_vdda_at_ready_v
.endc
.end
