.subckt gurbq_good VDDA VSSA VCM PD_B BIAS_OK_RAW BIAS_OK_A

* SUPPLY DIVIDER
* The tap trips at VDDA = 1.75 VCM, so a fixed 0.9 V on VCM wakes from VDDA = 1.575 V upwards. The
* OTAs hold VOUT at VCM + 200 mV down to VDDA = VCM + 0.70 V at ff and 125 C. A ratio of matched
* resistors follows neither process nor temperature.
XRTOP VDDA tap VSSA sky130_fd_pr__res_high_po w=0.35 l=395 $ 0.75 of the bottom leg
XRBOT tap rsw VSSA sky130_fd_pr__res_high_po w=0.35 l=527
XMRSW rsw PD_B VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HELD DIVIDER
* A second tap 3% below the first, filtered over about 1 us. VOUT follows a fast fall of VDDA by
* about 10 mV/V until the filter loop catches up, so a fall faster than the filter must drop
* BIAS_OK within about 150 mV, long before the static trip. The held side is switched at its top,
* so it wakes from ground and stays below the live tap.
XMHSW hsw pd VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRHTOP hsw held VSSA sky130_fd_pr__res_high_po w=0.35 l=424 $ 0.805 of the bottom leg
XRHBOT held VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=527
XCHELD held VSSA sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XMPDN pd PD_B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDP pd PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LEVEL COMPARATOR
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

* FALL COMPARATOR
XMFTAIL ftail VCM ftsw VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFTSW ftsw PD_B VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFIN1 fmirror tap ftail VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFIN2 fout held ftail VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFLOAD1 fmirror fmirror VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFLOAD2 fout fmirror VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFMIRPU fmirror PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFOUTPU fout PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* GATE
* out rises when the tap is above VCM and fout when it is above the held tap. BIAS_OK_A is then
* BIAS_OK_RAW, and otherwise low.
XMGOODN good_n out VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGOODP good_n out VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSTEADYN steady_n fout VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSTEADYP steady_n fout VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRAWN raw_n BIAS_OK_RAW VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRAWP raw_n BIAS_OK_RAW VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNORN1 BIAS_OK_A raw_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNORN2 BIAS_OK_A good_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNORN3 BIAS_OK_A steady_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNORP1 nor_mid raw_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNORP2 nor_low good_n nor_mid VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNORP3 BIAS_OK_A steady_n nor_low VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends gurbq_good
