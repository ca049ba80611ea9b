gurbq THD for 100 mVpp at 100 kHz
.include spice/gurbq_core.spice
.include spice/gurbq_top.spice
.include bench/awake.inc

* INPUT
VSIG vin_src 0 DC {vdda_run/2} SIN({vdda_run/2} 50m 100k 0 0 0) AC 1
RIN vin_src vin 1k

.control
save vout
set search_node = vout
.include bench/trim_search.inc

* TWO PERIODS AFTER TWO OF START-UP
tran 5n 40u 20u 5n
linearize vout
let tone_signal = v(vout)
let tone_start = 20e-6
let tone_stop = 40e-6
let thd_fundamental_hz = 100e3
.include bench/measure/thd.inc
let thd_dbc = distortion_dbc
let vout_amplitude_mv = distortion_fundamental * 1000
print thd_dbc vout_amplitude_mv
.endc
.end
