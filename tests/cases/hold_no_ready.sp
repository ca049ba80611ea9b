hold measure, no READY signal in the plot
* expect error 0
VOUT vout 0 PWL(0 1.1 4u 1.1 4.1u 1.105 4.5u 1.105 4.6u 1.1)
VDDA vdda 0 PWL(0 0 1u 1.8)
VCCD vccd 0 1.8
R1 vout 0 1k
R3 vdda 0 1k
.control
tran 5n 10u 0 5n
linearize vout vdda vccd
let hold_dip = 0
.include bench/measure/hold.inc
print hold_error_mv hold_vdda_at_ready_v
.endc
.end
