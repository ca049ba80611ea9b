.subckt gurbq_drv VDDA VCCD VSSA EN RUN TRIM0 TRIM1 TRIM2 BIAS_OK_A BIAS_OK PD PD_B CLAMP CLAMP_B
+ TH0 TH1 TH2 TH3 TH4 TH5 TH6

* INPUT COMPLEMENTS ON VCCD
XMEN_INV_N en_n EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ l=0.5 keeps every device near 10 pA at 125 C
XMEN_INV_P en_n EN VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRUN_INV_N run_n RUN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRUN_INV_P run_n RUN VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTRIM0_INV_N trim0_n TRIM0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTRIM0_INV_P trim0_n TRIM0 VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTRIM1_INV_N trim1_n TRIM1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTRIM1_INV_P trim1_n TRIM1 VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTRIM2_INV_N trim2_n TRIM2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTRIM2_INV_P trim2_n TRIM2 VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

XMTRIM0_SHIFT_N1 trim0_vdda_n TRIM0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTRIM0_SHIFT_N2 trim0_vdda trim0_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTRIM0_SHIFT_P1 trim0_vdda_n trim0_vdda VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTRIM0_SHIFT_P2 trim0_vdda trim0_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMTRIM1_SHIFT_N1 trim1_vdda_n TRIM1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTRIM1_SHIFT_N2 trim1_vdda trim1_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTRIM1_SHIFT_P1 trim1_vdda_n trim1_vdda VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTRIM1_SHIFT_P2 trim1_vdda trim1_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMTRIM2_SHIFT_N1 trim2_vdda_n TRIM2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTRIM2_SHIFT_N2 trim2_vdda trim2_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTRIM2_SHIFT_P1 trim2_vdda_n trim2_vdda VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTRIM2_SHIFT_P2 trim2_vdda trim2_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VCCD PRESENT
* A shifter holds its last state once its input supply is gone, or rests halfway and feeds the
* decode a crowbar current, so an inverter on VDDA that watches VCCD pulls every shifter low
* without it. Both supplies up leave its PMOS at most 0.36 V of gate, below threshold, so it
* draws only leakage.
XMVCCD_LOST_N vccd_lost VCCD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMVCCD_LOST_P vccd_lost VCCD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN_LOST en_vdda vccd_lost VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as strong as the shifter input
XMRUN_LOST run_vdda vccd_lost VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTRIM0_LOST trim0_vdda vccd_lost VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTRIM1_LOST trim1_vdda vccd_lost VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTRIM2_LOST trim2_vdda vccd_lost VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
XMTH0_N1 TH0 trim0_vdda_n th0_mid1 VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMTH0_N2 th0_mid1 trim1_vdda_n th0_mid2 VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMTH0_N3 th0_mid2 trim2_vdda_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMTH0_P1 TH0 trim0_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH0_P2 TH0 trim1_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH0_P3 TH0 trim2_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH1_N1 TH1 trim1_vdda_n th1_mid1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH1_N2 th1_mid1 trim2_vdda_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH1_P1 TH1 trim1_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH1_P2 TH1 trim2_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLOW_AND_N1 low_and_n trim0_vdda low_and_mid1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLOW_AND_N2 low_and_mid1 trim1_vdda VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLOW_AND_P1 low_and_n trim0_vdda VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLOW_AND_P2 low_and_n trim1_vdda VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH2_N1 TH2 low_and_n th2_mid1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH2_N2 th2_mid1 trim2_vdda_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH2_P1 TH2 low_and_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH2_P2 TH2 trim2_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH3_N TH3 trim2_vdda_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTH3_P TH3 trim2_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLOW_OR_N1 low_or_n trim0_vdda VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLOW_OR_N2 low_or_n trim1_vdda VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLOW_OR_P1 low_or_mid1 trim0_vdda VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLOW_OR_P2 low_or_n trim1_vdda low_or_mid1 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTH4_N1 TH4 low_or_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTH4_N2 TH4 trim2_vdda_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTH4_P1 th4_mid1 low_or_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTH4_P2 TH4 trim2_vdda_n th4_mid1 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTH5_N1 TH5 trim1_vdda_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTH5_N2 TH5 trim2_vdda_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTH5_P1 th5_mid1 trim1_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTH5_P2 TH5 trim2_vdda_n th5_mid1 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTH6_N1 TH6 trim0_vdda_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTH6_N2 TH6 trim1_vdda_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTH6_N3 TH6 trim2_vdda_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTH6_P1 th6_mid1 trim0_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMTH6_P2 th6_mid2 trim1_vdda_n th6_mid1 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMTH6_P3 TH6 trim2_vdda_n th6_mid2 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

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
