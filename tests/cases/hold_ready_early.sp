hold measure, READY rising while VDDA is still at 0.9 V
* expect hold_vdda_at_ready_v 0.9 0.01
VOUT vout 0 PWL(0 1.1 10u 1.1)
VREADY ready 0 PWL(0 0 0.5u 0 0.505u 1.8)
VDDA vdda 0 PWL(0 0 1u 1.8)
VCCD vccd 0 1.8
R1 vout 0 1k
R2 ready 0 1k
R3 vdda 0 1k
.control
tran 5n 10u 0 5n
linearize vout vdda vccd ready
let hold_dip = 0
.include bench/measure/hold.inc
print hold_error_mv hold_vdda_at_ready_v
.endc
.end
