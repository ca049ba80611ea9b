THD of a tone whose only harmonic is the fifth, a tenth of it
* expect thd_dbc -20 0.01
VA a 0 SIN(0.9 50m 100k 0 0 0)
VB vout a SIN(0 5m 500k 0 0 0)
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
