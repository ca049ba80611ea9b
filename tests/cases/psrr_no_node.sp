supply rejection with no output named
* expect error 0
VDDA vdda 0 DC 1.8
R1 vdda out 1k
R2 out 0 1k
.control
alter @vdda[acmag] = 1
.include bench/measure/psrr.inc
.endc
.end
