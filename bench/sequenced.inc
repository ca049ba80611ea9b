.include bench/supplies.inc

* CLOCK AND RESET
.param clk_period = 100n
VCLK clk_src 0 PULSE(0 {vccd_run} 25n 2n 2n {clk_period/2 - 2n} {clk_period})
RCLK clk_src clk 200
VRST rst_src 0 PWL(0 0 100n 0 105n {vccd_run})
RRST rst_src rst_n 1k

* TRIM PINS
VTRIM0 trim0 0 {vccd_run*(trim - 2*floor(trim/2))}
VTRIM1 trim1 0 {vccd_run*(floor(trim/2) - 2*floor(trim/4))}
VTRIM2 trim2 0 {vccd_run*floor(trim/4)}

* ENABLE AT REST
* The bench's EN starts at en_rest, which holds the macro awake for a trim search on the macro itself.
.param en_rest = {searching > 0.5 ? vccd_run : 0}

* CAL AND AUTO
* CAL rises at cal_time, which lies beyond every run unless the bench sets it.
.param cal_time = 1
.param auto = 0
VCAL cal_src 0 PWL(0 0 {cal_time} 0 {cal_time + 5n} {vccd_run})
RCAL cal_src cal 1k
VAUTO auto_src 0 {auto*vccd_run}
RAUTO auto_src auto 1k

* MACRO AND ADC LOAD
* The bench adds the sequencer, as its standard-cell netlist or its RTL.
XTOP vdda 0 vccd vin vout vcm en run code0 code1 code2 code3 code4 bias_ok
+ search az1 az2 step cmp gurbq_top
XADC vout 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
