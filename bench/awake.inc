.include bench/supplies.inc

* CONTROL PINS
VEN en_src 0 {vccd_run}
REN en_src en 1k
VRUN run_src 0 {vccd_run}
RRUN run_src run 1k

* CODE BUS
* The bench drives the internal code as the sequencer makes it from the TRIM pins.
XCODE code0 code1 code2 code3 code4 gurbq_code_bus value={code} level={vccd_run}

* SEARCH PINS
.include bench/search_pins.inc
RSEARCH search_src search 1k
RAZ1 az1_src az1 1k
RAZ2 az2_src az2 1k
RSTEP step_src step 1k

* MACRO AND ADC LOAD
XTOP vdda 0 vccd vin vout vcm en run code0 code1 code2 code3 code4 bias_ok
+ search az1 az2 step cmp gurbq_top
XADC vout 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
