ladder with no output named
* expect error 0
.param searching = 0
.param code = 0
VIN vin 0 DC 0 AC 1
R1 vin vout 1k
C1 vout 0 159p
.control
let ladder_codes = 3
.include bench/measure/ladder.inc
.endc
.end
