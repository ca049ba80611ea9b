.include bench/supplies.inc

* CLOCK AND RESET
VCLK clk_src 0 PULSE(0 {vccd_run} 25n 2n 2n 48n 100n)
RCLK clk_src clk 200
VRST rst_src 0 PWL(0 0 100n 0 105n {vccd_run})
RRST rst_src rst_n 1k

* MACRO, SEQUENCER AND ADC LOAD
XTOP vdda 0 vccd vin vout vcm en run trim0 trim1 trim2 bias_ok gurbq_top
XSEQ clk rst_n en bias_ok run ready vccd 0 gurbq_seq
XADC vout 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
