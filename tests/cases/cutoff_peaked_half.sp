cutoff of a Q = 1 biquad at half gain
* expect gain_10k_db -6.0206 0.005
* expect peaking_db 1.2494 0.01
* expect f3db_mhz 1.2720 0.006
.param gm = 26.7u
.param c1 = {gm*1/(2*3.141592654*1e6)}
.param c2 = {gm*1/(2*3.141592654*1e6)}
VIN vin 0 DC 0 AC 0.5
G1 0 vx vin vout {gm}
C1 vx 0 {c1}
G2 0 vout vx vout {gm}
C2 vout 0 {c2}
.control
ac dec 100 1e3 20e6
let response_db = vdb(vout)
.include bench/measure/cutoff.inc
let gain_10k_db = response_10k_db
let peaking_db = response_peaking_db
let f3db_mhz = response_3db_hz / 1e6
print gain_10k_db peaking_db f3db_mhz
.endc
.end
