* SUPPLIES
* searching = 1 powers the search copy at 27 C and 1.8 V for the trim search.
.param searching = 0
.param code = 4
.param vdd_corner = {vdd}
.param vccd_corner = {vccd}
.param vdda_run = {searching > 0.5 ? 1.8 : vdd_corner}
.param vccd_run = {searching > 0.5 ? 1.8 : vccd_corner}
VDDA vdda 0 {vdda_run}
VCCD vccd 0 {vccd_run}

* REFERENCE BUFFER
VCMSRC vcm_src 0 {vdda_run/2}
RCM vcm_src vcm 2k

* CLOCK AND RESET
VCLK clk_src 0 PULSE(0 {vccd_run} 25n 2n 2n 48n 100n)
RCLK clk_src clk 200
VRST rst_src 0 PWL(0 0 100n 0 105n {vccd_run})
RRST rst_src rst_n 1k

* TRIM PINS
VTRIM0 trim0 0 {vccd_run*(code - 2*floor(code/2))}
VTRIM1 trim1 0 {vccd_run*(floor(code/2) - 2*floor(code/4))}
VTRIM2 trim2 0 {vccd_run*floor(code/4)}

* MACRO, SEQUENCER AND ADC LOAD
XTOP vdda 0 vccd vin vout vcm en run trim0 trim1 trim2 bias_ok gurbq_top
XSEQ clk rst_n en bias_ok run ready vccd 0 gurbq_seq
XADC vout 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
