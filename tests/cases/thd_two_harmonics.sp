THD of a tone with equal second and third harmonics
* expect thd_dbc -36.9897 0.01
VA a 0 SIN(0.9 50m 100k 0 0 0)
VB b a SIN(0 0.5m 200k 0 0 40)
VC vout b SIN(0 0.5m 300k 0 0 80)
R1 vout 0 1k
.control
tran 5n 40u 20u 5n
linearize vout
let tone_signal = v(vout)
let tone_start = 20e-6
let tone_stop = 40e-6
let thd_fundamental_hz = 100e3
.include bench/measure/thd.inc
let thd_dbc = distortion_dbc
print thd_dbc
.endc
.end
