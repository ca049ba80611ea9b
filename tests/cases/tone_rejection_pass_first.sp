rejection of two tones, demodulated over whole periods
* expect rejection_db 20 0.01
VA a 0 SIN(0.9 40m 200k 0 0 10)
VB vout a SIN(0 4m 4meg 0 0 70)
R1 vout 0 1k
.control
tran 2n 13u 0 2n
linearize vout
let tone_signal = v(vout)
let tone_start = 2.5e-6
let tone_stop = 12.5e-6
let tone_freq = 200e3
.include bench/measure/tone.inc
let passed_amplitude = tone_amplitude
let tone_freq = 4e6
.include bench/measure/tone.inc
let rejection_db = 20 * log10(passed_amplitude / tone_amplitude)
print rejection_db
.endc
.end
