trim search on a low-pass whose cutoff is rising with the code, run at -40 C and 1.62 V
* expect trim_code 3 0
* expect internal_code 8 0
* expect trim_sweeps 2 0
* expect corner_temp -40 0.01
* expect corner_supply 1.62 0.001
* Outside the search the cutoff is halved and the supply is the corner's, so a search that ran at the
* corner, or a corner that was not restored, picks another code or prints another temperature.
.temp -40
.param vdd = 1.62
.param searching = 0
.param trim = 0
.param cutoff = {(0.72+0.09*trim)*1e6*(searching > 0.5 ? 1 : 0.5)}
.param supply = {searching > 0.5 ? 1.8 : vdd}
VS s 0 {supply}
RS s 0 1k
VIN vin 0 DC 0 AC 1
R1 vin search_vout 1k
C1 search_vout 0 {1/(2*3.141592654*cutoff*1k)}
RT tp 0 1k tc1=1m
IT 0 tp 1m
.control
set search_node = search_vout
.include bench/trim_search.inc
op
let corner_temp = (v(tp) - 1) / 1m + 27
let corner_supply = v(s)
print corner_temp corner_supply
.endc
.end
