trim search on a low-pass whose cutoff falls with the code and lies above the target at every code
* expect trim_code 7 0
* expect internal_code 16 0
* expect trim_sweeps 4 0
.temp 125
.param searching = 0
.param trim = 0
.param cutoff = {(1.9-0.09*trim)*1e6*(searching > 0.5 ? 1 : 0.5)}
VIN vin 0 DC 0 AC 1
R1 vin search_vout 1k
C1 search_vout 0 {1/(2*3.141592654*cutoff*1k)}
.control
set search_node = search_vout
.include bench/trim_search.inc
.endc
.end
