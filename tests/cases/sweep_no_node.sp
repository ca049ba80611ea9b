AC sweep with no output named
* expect error 0
VIN vin 0 DC 0 AC 1
R1 vin vout 1k
C1 vout 0 159p
.control
.include bench/measure/sweep.inc
.endc
.end
