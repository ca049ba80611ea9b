.include spice/gurbq_core.spice
.include spice/gurbq_top.spice
.include bench/seq_rtl.inc
.include bench/code_bus.inc

* SUPPLIES
* The deck sets event. Events 1 and 2 raise VDDA from 0 V in 20 and 100 us with EN already high.
* Event 3 wakes the macro on steady supplies and then takes VDDA to 0 V and back with VCCD held. Its 1 us fall is
* an on-chip regulator's nanofarad of output capacitance discharged by a few milliamperes of
* load, and its 10 us rise is the regulator's soft start.
* searching = 1 holds both supplies at 1.8 V, VIN at VCM and the sequencer's outputs from sources,
* for the trim search on the macro itself.
.param searching = 0
.param trim = 4
.param code = {2*trim + 2}
.param vdd_corner = {vdd}
.param vccd_corner = {vccd}
.param vdda_run = {searching > 0.5 ? 1.8 : vdd_corner}
.param vccd_run = {searching > 0.5 ? 1.8 : vccd_corner}
.param ramp_time = {event == 2 ? 100u : 20u}
.param ramp_start = {searching > 0.5 ? 1.8 : event == 3 ? vdd_corner : 0}
.param dip_start = 4u
.param dip_fall = 1u
.param dip_low = 1u
.param dip_rise = 10u
.param dip_depth = {searching < 0.5 && event == 3 ? vdd_corner : 0}
VRAMP vdda_ramp 0 PWL(0 {ramp_start} 0.2u {ramp_start} {0.2u + ramp_time} {vdda_run})
VDIP vdda_ramp vdda PWL(0 0 {dip_start} 0 {dip_start + dip_fall} {dip_depth}
+ {dip_start + dip_fall + dip_low} {dip_depth} {dip_start + dip_fall + dip_low + dip_rise} 0)
VCCD vccd 0 {vccd_run}

* REFERENCES
* VCM and VIN come from references of their own, so they hold while VDDA moves.
VCMSRC vcm_src 0 {vdda_run/2}
RCM vcm_src vcm 2k
VSIG vin_src 0 DC {vdda_run/2 + (searching > 0.5 ? 0 : 0.2)} AC 1
RIN vin_src vin 1k

* TRIM, CLOCK, RESET AND ENABLE
VTRIM0 trim0 0 {vccd_run*(trim - 2*floor(trim/2))}
VTRIM1 trim1 0 {vccd_run*(floor(trim/2) - 2*floor(trim/4))}
VTRIM2 trim2 0 {vccd_run*floor(trim/4)}
RCAL cal 0 1k
RAUTO auto 0 1k
VCLK clk_src 0 PULSE(0 {vccd_run} 25n 2n 2n 48n 100n)
RCLK clk_src clk 200
VRST rst_src 0 PWL(0 0 100n 0 105n {vccd_run})
RRST rst_src rst_n 1k
VEN en_src 0 {vccd_run}
REN en_src en 1k

* MACRO, SEQUENCER AND ADC LOAD
XTOP vdda 0 vccd vin vout vcm en run code0 code1 code2 code3 code4 bias_ok
+ search az1 az2 step cmp gurbq_top
XSEQ clk rst_n en bias_ok trim0 trim1 trim2 cal auto cmp run ready code0 code1 code2 code3 code4
+ search az1 az2 step vccd 0 gurbq_seq_rtl
XADC vout 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
.include bench/search_hold.inc
