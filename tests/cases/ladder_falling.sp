ladder of four codes whose cutoff falls by a ratio of 1.04 a code
* expect step_pct -3.846 0.05
* A ladder that reads the wrong code or runs the codes in the wrong order prints another step.
.temp -40
.param searching = 0
.param code = 0
.param scale = {searching > 0.5 ? 1 : 0.5}
VIN vin 0 DC 0 AC 1
R1 vin search_vout 1k tc1=1m
C1 search_vout 0 {159.155p / (1/(1.04**code)) / scale}
.control
set search_node = search_vout
let ladder_codes = 4
.include bench/measure/ladder.inc
.endc
.end
