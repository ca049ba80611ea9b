hold measure, a 2 mV fall, then a 5 mV rise, while READY is high
* expect hold_error_mv 5 0.1
VOUT vout 0 PWL(0 1.1 4u 1.1 4.1u 1.098 4.5u 1.098 4.6u 1.1 6u 1.1 6.1u 1.105 6.5u 1.105 6.6u 1.1)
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
