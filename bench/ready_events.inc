.include spice/gurbq_core.spice
.include spice/gurbq_top.spice
.include bench/seq_rtl.inc
.include bench/search_copy.inc

* SUPPLIES
* The deck sets event. Events 1 and 2 raise VDDA from 0 V in 20 and 100 us with EN already high.
* Event 3 wakes the macro on steady supplies and then takes VDDA to 0 V and back with VCCD held. Its 1 us fall is
* an on-chip regulator's nanofarad of output capacitance discharged by a few milliamperes of
* load, and its 10 us rise is the regulator's soft start.
.param searching = 0
.param trim = 4
.param code = {2*trim + 2}
.param ramp_time = {event == 2 ? 100u : 20u}
.param dip_start = 4u
.param dip_fall = 1u
.param dip_low = 1u
.param dip_rise = 10u
.param dip_depth = {event == 3 ? vdd : 0}
VRAMP vdda_ramp 0 PWL(0 {event == 3 ? vdd : 0} 0.2u {event == 3 ? vdd : 0} {0.2u + ramp_time} {vdd})
VDIP vdda_ramp vdda PWL(0 0 {dip_start} 0 {dip_start + dip_fall} {dip_depth}
+ {dip_start + dip_fall + dip_low} {dip_depth} {dip_start + dip_fall + dip_low + dip_rise} 0)
VCCD vccd 0 {vccd}

* REFERENCES
* VCM and VIN come from references of their own, so they hold while VDDA moves.
VCMSRC vcm_src 0 {vdd/2}
RCM vcm_src vcm 2k
VSIG vin_src 0 {vdd/2 + 0.2}
RIN vin_src vin 1k

* TRIM, CLOCK, RESET AND ENABLE
VTRIM0 trim0 0 {vccd*(trim - 2*floor(trim/2))}
VTRIM1 trim1 0 {vccd*(floor(trim/2) - 2*floor(trim/4))}
VTRIM2 trim2 0 {vccd*floor(trim/4)}
RCAL cal 0 1k
RAUTO auto 0 1k
VCLK clk_src 0 PULSE(0 {vccd} 25n 2n 2n 48n 100n)
RCLK clk_src clk 200
VRST rst_src 0 PWL(0 0 100n 0 105n {vccd})
RRST rst_src rst_n 1k
VEN en_src 0 {vccd}
REN en_src en 1k

* MACRO, SEQUENCER AND ADC LOAD
XTOP vdda 0 vccd vin vout vcm en run code0 code1 code2 code3 code4 bias_ok
+ search az1 az2 step cmp gurbq_top
XSEQ clk rst_n en bias_ok trim0 trim1 trim2 cal auto cmp run ready code0 code1 code2 code3 code4
+ search az1 az2 step vccd 0 gurbq_seq_rtl
XADC vout 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
