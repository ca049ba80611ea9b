gurbq cutoff over supply and temperature on the code that the search's decisions find at 27 C and 1.8 V
.include spice/gurbq_core.spice
.include spice/gurbq_top.spice
.include bench/awake.inc

* INPUT
VSIG vin_src 0 DC {vcm_run} AC 1
RIN vin_src vin 1k

.control
save vout cmp vccd
set search_node = vout
let corner_temp = $temp

* SEARCH AT 27 C AND 1.8 V, CUTOFF OVER SUPPLY AND TEMPERATURE
alterparam searching = 1
reset
option temp = 27
.include bench/search_steps.inc
alterparam searching = 0
.include bench/measure/window.inc
let warm_code = step_code
let warm_window_mhz = window_low_hz / 1e6
print warm_window_mhz
let warm_window_mhz = window_high_hz / 1e6
print warm_window_mhz
let warm_low_mhz = window_low_hz / 1e6
let warm_high_mhz = window_high_hz / 1e6
print warm_code warm_low_mhz warm_high_mhz

* SEARCH AT -40 C, CUTOFF AT 125 C
alterparam searching = 1
reset
option temp = -40
.include bench/search_steps.inc
alterparam searching = 0
alterparam reading = 1
alterparam vdd_reading = 1.8
reset
option temp = 125
set response_node = vout
.include bench/measure/sweep.inc
let cold_code = step_code
let cold_hot_mhz = response_3db_hz / 1e6
print cold_code cold_hot_mhz
alterparam reading = 0
reset
option temp = $&corner_temp
.endc
.end
