.include bench/supplies.inc

* CONTROL PINS
VEN en_src 0 {vccd_run}
REN en_src en 1k
VRUN run_src 0 {vccd_run}
RRUN run_src run 1k

* MACRO AND ADC LOAD
XTOP vdda 0 vccd vin vout vcm en run trim0 trim1 trim2 bias_ok gurbq_top
XADC vout 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
