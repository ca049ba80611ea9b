hold measure, a 5 mV rise before READY and a 2 mV fall after it
* expect hold_error_mv 2 0.1
VOUT vout 0 PWL(0 1.1 2u 1.1 2.1u 1.105 2.5u 1.105 2.6u 1.1 4u 1.1 4.1u 1.098 4.5u 1.098 4.6u 1.1)
VREADY ready 0 PWL(0 0 3u 0 3.005u 1.8)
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
