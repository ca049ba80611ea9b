AC sweep of an ideal 1 MHz Butterworth biquad, first at 40 points a decade, then at the default
* expect coarse_points 173 0
* expect coarse_f3db_mhz 1.0 0.005
* expect fine_points 431 0
* expect fine_f3db_mhz 1.0 0.002
* A sweep_points that outlived its sweep would give the second sweep 173 points.
.param gm = 26.7u
.param c1 = {gm*sqrt(2)/(2*3.141592654*1e6)}
.param c2 = {c1/2}
VIN vin 0 DC 0 AC 1
G1 0 vx vin vout {gm}
C1 vx 0 {c1}
G2 0 vout vx vout {gm}
C2 vout 0 {c2}
.control
set response_node = vout
set sweep_points = 40
.include bench/measure/sweep.inc
let coarse_points = length(frequency)
let coarse_f3db_mhz = response_3db_hz / 1e6
print coarse_points coarse_f3db_mhz
.include bench/measure/sweep.inc
let fine_points = length(frequency)
let fine_f3db_mhz = response_3db_hz / 1e6
print fine_points fine_f3db_mhz
.endc
.end
