cutoff window with no output named
* expect error 0
.param reading = 0
.param vdd_reading = 1.8
VIN vin 0 DC 0 AC 1
R1 vin vout 1k
C1 vout 0 159p
.control
.include bench/measure/window.inc
.endc
.end
