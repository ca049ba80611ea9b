code bus sources driving internal code 19 at 1.62 V, then code 6 through the hold resistance
* expect bit0 1.62 0.001
* expect bit1 1.62 0.001
* expect bit2 0 0.001
* expect bit3 0 0.001
* expect bit4 1.62 0.001
* expect held_sum 2 0.01
* Code 19 is 10011, so a swapped bit order reads 11001. Code 6 through 1 kohm into 1 kohm loads
* gives half of 1.62 V on bits 1 and 2 and none elsewhere.
.include bench/code_bus.inc
.param code = 19
.param hold = 1
XCODE c0 c1 c2 c3 c4 gurbq_code_bus value={code} level=1.62 r={hold > 0.5 ? 1m : 1k}
RL0 c0 0 1k
RL1 c1 0 1k
RL2 c2 0 1k
RL3 c3 0 1k
RL4 c4 0 1k
.control
op
let bit0 = v(c0)
let bit1 = v(c1)
let bit2 = v(c2)
let bit3 = v(c3)
let bit4 = v(c4)
print bit0 bit1 bit2 bit3 bit4
alterparam code = 6
alterparam hold = 0
reset
op
let held_sum = (v(c0) + v(c1) + v(c2) + v(c3) + v(c4)) / 0.81
print held_sum
.endc
.end
