.subckt gurbq_drv VDDA VCCD VSSA EN RUN CODE0 CODE1 CODE2 CODE3 CODE4 BIAS_OK_A BIAS_OK PD PD_B CLAMP CLAMP_B
+ TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16 TH17

* INPUT COMPLEMENTS ON VCCD
XMEN_INV_N en_n EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ l=0.5 keeps every device near 10 pA at 125 C
XMEN_INV_P en_n EN VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRUN_INV_N run_n RUN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRUN_INV_P run_n RUN VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCODE0_INV_N code0_n CODE0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCODE0_INV_P code0_n CODE0 VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCODE1_INV_N code1_n CODE1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCODE1_INV_P code1_n CODE1 VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCODE2_INV_N code2_n CODE2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCODE2_INV_P code2_n CODE2 VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCODE3_INV_N code3_n CODE3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCODE3_INV_P code3_n CODE3 VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCODE4_INV_N code4_n CODE4 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCODE4_INV_P code4_n CODE4 VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LEVEL SHIFTERS TO VDDA
* Every VCCD input is shifted by a cross-coupled pair, because a VCCD high on a VDDA
* gate leaves its PMOS partly on when VCCD sits up to 0.36 V below VDDA.
XMEN_SHIFT_N1 en_vdda_n EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls down against 0.42/0.5 pfet at every supply split
XMEN_SHIFT_N2 en_vdda en_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN_SHIFT_P1 en_vdda_n en_vdda VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN_SHIFT_P2 en_vdda en_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMRUN_SHIFT_N1 run_vdda_n RUN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRUN_SHIFT_N2 run_vdda run_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRUN_SHIFT_P1 run_vdda_n run_vdda VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRUN_SHIFT_P2 run_vdda run_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMCODE0_SHIFT_N1 code0_vdda_n CODE0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCODE0_SHIFT_N2 code0_vdda code0_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCODE0_SHIFT_P1 code0_vdda_n code0_vdda VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCODE0_SHIFT_P2 code0_vdda code0_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMCODE1_SHIFT_N1 code1_vdda_n CODE1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCODE1_SHIFT_N2 code1_vdda code1_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCODE1_SHIFT_P1 code1_vdda_n code1_vdda VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCODE1_SHIFT_P2 code1_vdda code1_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMCODE2_SHIFT_N1 code2_vdda_n CODE2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCODE2_SHIFT_N2 code2_vdda code2_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCODE2_SHIFT_P1 code2_vdda_n code2_vdda VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCODE2_SHIFT_P2 code2_vdda code2_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMCODE3_SHIFT_N1 code3_vdda_n CODE3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCODE3_SHIFT_N2 code3_vdda code3_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCODE3_SHIFT_P1 code3_vdda_n code3_vdda VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCODE3_SHIFT_P2 code3_vdda code3_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMCODE4_SHIFT_N1 code4_vdda_n CODE4 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCODE4_SHIFT_N2 code4_vdda code4_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCODE4_SHIFT_P1 code4_vdda_n code4_vdda VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCODE4_SHIFT_P2 code4_vdda code4_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VCCD PRESENT
* A shifter holds its last state once its input supply is gone, or rests halfway and feeds the
* decode a crowbar current, so an inverter on VDDA that watches VCCD pulls every shifter low
* without it. Both supplies up leave its PMOS at most 0.36 V of gate, below threshold, so it
* draws only leakage.
XMVCCD_LOST_N vccd_lost VCCD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMVCCD_LOST_P vccd_lost VCCD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN_LOST en_vdda vccd_lost VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as strong as the shifter input
XMRUN_LOST run_vdda vccd_lost VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCODE0_LOST code0_vdda vccd_lost VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCODE1_LOST code1_vdda vccd_lost VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCODE2_LOST code2_vdda vccd_lost VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCODE3_LOST code3_vdda vccd_lost VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCODE4_LOST code4_vdda vccd_lost VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER DOWN
XMPD_N PD en_vdda VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD_P PD en_vdda VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD_B_N PD_B en_vdda_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD_B_P PD_B en_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CLAMP
XMRUN_NAND_N1 run_nand en_vdda run_nand_mid VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRUN_NAND_N2 run_nand_mid run_vdda VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRUN_NAND_P1 run_nand en_vdda VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRUN_NAND_P2 run_nand run_vdda VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRUN_AND_N run_and run_nand VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRUN_AND_P run_and run_nand VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCLAMP_N CLAMP run_and VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 100 fF of clamp gates
XMCLAMP_P CLAMP run_and VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCLAMP_B_N CLAMP_B CLAMP VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one stage late, so the dummies turn on after the clamps open
XMCLAMP_B_P CLAMP_B CLAMP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* THERMOMETER DECODE
* TH_j is high while the code is above j. The code splits into hi = CODE[4:2] and lo = CODE[1:0]:
* with H_a = (hi > a), H_-1 = 1, L_b = (lo > b) and L_3 = 0, TH_4a+b = H_a | (H_a-1 & L_b). Each
* line is one gate on the complements ~H and ~L, an OAI21 ~((~H_a-1 | ~L_b) & ~H_a), which becomes
* a NAND2 for a = 0, an inverter for b = 3 and a NOR2 for a = 4. H_4 is taken as 0, since codes
* above 18 never occur; they leave TH0 to TH15 high and TH16, TH17 at L_0, L_1, still monotonic.
* ~H3 is code4_vdda_n and ~L1 is code1_vdda_n, straight from their shifters.
XMHI_GT0_N1 hi_gt0_n code2_vdda VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ~H0 = ~(c2 | c3 | c4)
XMHI_GT0_N2 hi_gt0_n code3_vdda VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHI_GT0_N3 hi_gt0_n code4_vdda VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHI_GT0_P1 hi_gt0_mid1 code2_vdda VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMHI_GT0_P2 hi_gt0_mid2 code3_vdda hi_gt0_mid1 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMHI_GT0_P3 hi_gt0_n code4_vdda hi_gt0_mid2 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMHI_GT1_N1 hi_gt1_n code3_vdda VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ~H1 = ~(c3 | c4)
XMHI_GT1_N2 hi_gt1_n code4_vdda VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHI_GT1_P1 hi_gt1_mid1 code3_vdda VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHI_GT1_P2 hi_gt1_n code4_vdda hi_gt1_mid1 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHI_GT2_N1 hi_gt2_n code3_vdda hi_gt2_mid1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ~H2 = ~(c4 | c3 & c2)
XMHI_GT2_N2 hi_gt2_mid1 code2_vdda VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHI_GT2_N3 hi_gt2_n code4_vdda VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHI_GT2_P1 hi_gt2_mid2 code3_vdda VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHI_GT2_P2 hi_gt2_mid2 code2_vdda VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHI_GT2_P3 hi_gt2_n code4_vdda hi_gt2_mid2 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLO_GT0_N1 lo_gt0_n code0_vdda VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ~L0 = ~(c0 | c1)
XMLO_GT0_N2 lo_gt0_n code1_vdda VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLO_GT0_P1 lo_gt0_mid1 code0_vdda VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLO_GT0_P2 lo_gt0_n code1_vdda lo_gt0_mid1 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLO_GT2_N1 lo_gt2_n code0_vdda lo_gt2_mid1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ~L2 = ~(c1 & c0)
XMLO_GT2_N2 lo_gt2_mid1 code1_vdda VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLO_GT2_P1 lo_gt2_n code0_vdda VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLO_GT2_P2 lo_gt2_n code1_vdda VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TH0 TO TH3: NAND2 (~H0, ~L_b) and ~H0 inverted
XMTH0_N1 TH0 hi_gt0_n th0_mid1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH0_N2 th0_mid1 lo_gt0_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH0_P1 TH0 hi_gt0_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH0_P2 TH0 lo_gt0_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH1_N1 TH1 hi_gt0_n th1_mid1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH1_N2 th1_mid1 code1_vdda_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH1_P1 TH1 hi_gt0_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH1_P2 TH1 code1_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH2_N1 TH2 hi_gt0_n th2_mid1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH2_N2 th2_mid1 lo_gt2_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH2_P1 TH2 hi_gt0_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH2_P2 TH2 lo_gt2_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH3_N TH3 hi_gt0_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTH3_P TH3 hi_gt0_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TH4 TO TH7: OAI21 (~H0, ~L_b; ~H1) and ~H1 inverted
XMTH4_N1 th4_mid1 hi_gt0_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH4_N2 th4_mid1 lo_gt0_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH4_N3 TH4 hi_gt1_n th4_mid1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH4_P1 th4_mid2 hi_gt0_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTH4_P2 TH4 lo_gt0_n th4_mid2 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTH4_P3 TH4 hi_gt1_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH5_N1 th5_mid1 hi_gt0_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH5_N2 th5_mid1 code1_vdda_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH5_N3 TH5 hi_gt1_n th5_mid1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH5_P1 th5_mid2 hi_gt0_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTH5_P2 TH5 code1_vdda_n th5_mid2 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTH5_P3 TH5 hi_gt1_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH6_N1 th6_mid1 hi_gt0_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH6_N2 th6_mid1 lo_gt2_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH6_N3 TH6 hi_gt1_n th6_mid1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH6_P1 th6_mid2 hi_gt0_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTH6_P2 TH6 lo_gt2_n th6_mid2 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTH6_P3 TH6 hi_gt1_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH7_N TH7 hi_gt1_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTH7_P TH7 hi_gt1_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TH8 TO TH11: OAI21 (~H1, ~L_b; ~H2) and ~H2 inverted
XMTH8_N1 th8_mid1 hi_gt1_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH8_N2 th8_mid1 lo_gt0_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH8_N3 TH8 hi_gt2_n th8_mid1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH8_P1 th8_mid2 hi_gt1_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTH8_P2 TH8 lo_gt0_n th8_mid2 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTH8_P3 TH8 hi_gt2_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH9_N1 th9_mid1 hi_gt1_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH9_N2 th9_mid1 code1_vdda_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH9_N3 TH9 hi_gt2_n th9_mid1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH9_P1 th9_mid2 hi_gt1_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTH9_P2 TH9 code1_vdda_n th9_mid2 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTH9_P3 TH9 hi_gt2_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH10_N1 th10_mid1 hi_gt1_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH10_N2 th10_mid1 lo_gt2_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH10_N3 TH10 hi_gt2_n th10_mid1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH10_P1 th10_mid2 hi_gt1_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTH10_P2 TH10 lo_gt2_n th10_mid2 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTH10_P3 TH10 hi_gt2_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH11_N TH11 hi_gt2_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTH11_P TH11 hi_gt2_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TH12 TO TH15: OAI21 (~H2, ~L_b; ~H3) and ~H3 inverted
XMTH12_N1 th12_mid1 hi_gt2_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH12_N2 th12_mid1 lo_gt0_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH12_N3 TH12 code4_vdda_n th12_mid1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH12_P1 th12_mid2 hi_gt2_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTH12_P2 TH12 lo_gt0_n th12_mid2 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTH12_P3 TH12 code4_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH13_N1 th13_mid1 hi_gt2_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH13_N2 th13_mid1 code1_vdda_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH13_N3 TH13 code4_vdda_n th13_mid1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH13_P1 th13_mid2 hi_gt2_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTH13_P2 TH13 code1_vdda_n th13_mid2 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTH13_P3 TH13 code4_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH14_N1 th14_mid1 hi_gt2_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH14_N2 th14_mid1 lo_gt2_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH14_N3 TH14 code4_vdda_n th14_mid1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH14_P1 th14_mid2 hi_gt2_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTH14_P2 TH14 lo_gt2_n th14_mid2 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTH14_P3 TH14 code4_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH15_N TH15 code4_vdda_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTH15_P TH15 code4_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TH16 AND TH17: NOR2 (~H3, ~L_b)
XMTH16_N1 TH16 code4_vdda_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTH16_N2 TH16 lo_gt0_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTH16_P1 th16_mid1 code4_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTH16_P2 TH16 lo_gt0_n th16_mid1 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTH17_N1 TH17 code4_vdda_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTH17_N2 TH17 code1_vdda_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTH17_P1 th17_mid1 code4_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTH17_P2 TH17 code1_vdda_n th17_mid1 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIAS GOOD TO VCCD
XMBIAS_OK_INV_N bias_ok_a_n BIAS_OK_A VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBIAS_OK_INV_P bias_ok_a_n BIAS_OK_A VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBIAS_OK_SHIFT_N1 bias_ok_vccd_n BIAS_OK_A VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBIAS_OK_SHIFT_N2 bias_ok_vccd bias_ok_a_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBIAS_OK_SHIFT_P1 bias_ok_vccd_n bias_ok_vccd VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBIAS_OK_SHIFT_P2 bias_ok_vccd bias_ok_vccd_n VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VDDA PRESENT
XMVDDA_LOST_N vdda_lost VDDA VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMVDDA_LOST_P vdda_lost VDDA VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBIAS_OK_LOST bias_ok_vccd vdda_lost VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS GOOD OUTPUT
XMBIAS_OK_N BIAS_OK bias_ok_vccd_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBIAS_OK_P BIAS_OK bias_ok_vccd_n VCCD VCCD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends gurbq_drv
