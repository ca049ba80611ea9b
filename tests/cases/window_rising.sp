cutoff window of a low-pass whose cutoff rises with the supply and falls with temperature
* expect window_low_mhz 0.89435 0.003
* expect window_high_mhz 1.09110 0.003
* expect window_supply_pct 3.6 0.05
* expect window_reference_mhz 1 0.003
* expect corner_temp -40 0.01
* expect corner_supply 1.62 0.001
* The cutoff is 1 MHz at 27 C and 1.8 V, goes as 1/R with R of tc1 = 1m, and as the supply
* through C. A window that swaps its extremes, reads another supply or temperature, or does not
* return to the corner prints other figures.
.temp -40
.param vdd = 1.62
.param reading = 0
.param vdd_reading = 1.8
.param supply = {reading > 0.5 ? vdd_reading : vdd}
VS s 0 {supply}
RS s 0 1k
VIN vin 0 DC 0 AC 1
R1 vin search_vout 1k tc1=1m
C1 search_vout 0 {159.155p / (1 + 0.1*(supply - 1.8))}
RT tp 0 1k tc1=1m
IT 0 tp 1m
.control
set search_node = search_vout
.include bench/measure/window.inc
let window_low_mhz = window_low_hz / 1e6
let window_high_mhz = window_high_hz / 1e6
let window_supply_pct = 100 * window_supply_hz / window_reference_hz
let window_reference_mhz = window_reference_hz / 1e6
print window_low_mhz window_high_mhz window_supply_pct window_reference_mhz
op
let corner_temp = (v(tp) - 1) / 1m + 27
let corner_supply = v(s)
print corner_temp corner_supply
.endc
.end
