.subckt gurbq_good VDDA VSSA VCM PD_B BIAS_OK_RAW BIAS_OK_A

* SUPPLY DIVIDER
* The OTAs hold VOUT at VCM + 200 mV only with VDDA above about 1.72 VCM at every corner, and VDDA
* is 2 VCM in operation. The tap trips at VDDA = 1.9 VCM, which leaves room for the comparator's
* delay on a falling supply. A ratio of matched resistors follows neither process nor temperature.
XRTOP VDDA tap VSSA sky130_fd_pr__res_high_po w=0.35 l=474 $ 0.9 of the bottom leg
XRBOT tap rsw VSSA sky130_fd_pr__res_high_po w=0.35 l=527
XMRSW rsw PD_B VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMPARATOR
* The tail runs from VCM, so it carries about 2 uA only while the reference is up.
XMTAIL tail VCM tsw VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTSW tsw PD_B VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN1 mirror tap tail VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN2 out VCM tail VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLOAD1 mirror mirror VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLOAD2 out mirror VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Both sides rest at VDDA in sleep, so the gate draws no current, and BIAS_OK_RAW holds BIAS_OK_A low.
XMMIRPU mirror PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOUTPU out PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* GATE
* out rises when the tap is above VCM. BIAS_OK_A is then BIAS_OK_RAW, and otherwise low.
XMGOODN good_n out VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGOODP good_n out VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRAWN raw_n BIAS_OK_RAW VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRAWP raw_n BIAS_OK_RAW VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNORN1 BIAS_OK_A raw_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNORN2 BIAS_OK_A good_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNORP1 nor_mid raw_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNORP2 BIAS_OK_A good_n nor_mid VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gurbq_good
