.subckt gurbq_search VDDA VSSA VCCD VIN VOUT FILT_IN SEARCH AZ1 AZ2 STEP CMP

* THRESHOLD RATIO
* K = (V_THR - V_LOW)/(V_HIGH - V_LOW) = 7 R(below)/(7 R(below) + 3 R(above)), where R(l) is one
* unit of two parallel w=5.73 res_high_po, 29.4 + 28.4*(l + 0.247) ohm, and the string keeps
* 7 R(below) + 3 R(above) at 6.0 kohm so that V_LOW and V_HIGH stay put. K is 0.641, which puts
* the boundary between codes near 1.04 MHz at tt, half a step above 1.012 MHz, the target that
* centres the drift windows. It keeps the nominal die of every locked corner at least 0.002 of the
* step from a boundary, at the corner and at 27 C and 1.8 V (doc/notes/search_threshold.md).
.param length_below = 18.12 $ R_lo, V_THR to V_LOW
.param length_above = 24.07 $ R_hi, V_HIGH to V_THR

* INPUT COMPLEMENTS ON VCCD
XMSEARCH_INV_N search_n SEARCH VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSEARCH_INV_P search_n SEARCH VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAZ1_INV_N az1_n AZ1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMAZ1_INV_P az1_n AZ1 VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAZ2_INV_N az2_n AZ2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMAZ2_INV_P az2_n AZ2 VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSTEP_INV_N step_n STEP VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ STEP edge times the filter step
XMSTEP_INV_P step_n STEP VCCD VCCD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LEVEL SHIFTERS TO VDDA
XMSEARCH_SHIFT_N1 search_vdda_n SEARCH VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls down against 0.42/0.5 pfet at every supply split
XMSEARCH_SHIFT_N2 search_vdda search_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSEARCH_SHIFT_P1 search_vdda_n search_vdda VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSEARCH_SHIFT_P2 search_vdda search_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMAZ1_SHIFT_N1 az1_vdda_n AZ1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAZ1_SHIFT_N2 az1_vdda az1_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAZ1_SHIFT_P1 az1_vdda_n az1_vdda VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAZ1_SHIFT_P2 az1_vdda az1_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMAZ2_SHIFT_N1 az2_vdda_n AZ2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAZ2_SHIFT_N2 az2_vdda az2_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAZ2_SHIFT_P1 az2_vdda_n az2_vdda VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAZ2_SHIFT_P2 az2_vdda az2_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMSTEP_SHIFT_N1 step_vdda_n STEP VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSTEP_SHIFT_N2 step_vdda step_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSTEP_SHIFT_P1 step_vdda_n step_vdda VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSTEP_SHIFT_P2 step_vdda step_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VCCD PRESENT
* Without VCCD every shifted line is pulled low, which reads as SEARCH low and puts the block to
* sleep. Both supplies up leave the PMOS at most 0.36 V of gate, so it draws only leakage.
XMVCCD_LOST_N vccd_lost VCCD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMVCCD_LOST_P vccd_lost VCCD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSEARCH_LOST search_vdda vccd_lost VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as strong as the shifter input
XMAZ1_LOST az1_vdda vccd_lost VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAZ2_LOST az2_vdda vccd_lost VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSTEP_LOST step_vdda vccd_lost VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONTROL BUFFERS
XMSEARCH_ON_N search_on search_vdda_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSEARCH_ON_P search_on search_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSEARCH_OFF_N search_off search_on VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 60 fF of header and switch gates
XMSEARCH_OFF_P search_off search_on VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSTEP_ON_N step_on step_vdda_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ driven from the side that the input pulls down first
XMSTEP_ON_P step_on step_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSTEP_OFF_N step_off step_on VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSTEP_OFF_P step_off step_on VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LEVEL SELECT DECODE
* low_close_n = ~(search & ~step), high_close_n = ~(search & step)
XMLOW_NAND_N1 low_close_n search_on low_nand_mid VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLOW_NAND_N2 low_nand_mid step_off VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLOW_NAND_P1 low_close_n search_on VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLOW_NAND_P2 low_close_n step_off VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLOW_CLOSE_N low_close low_close_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLOW_CLOSE_P low_close low_close_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHIGH_NAND_N1 high_close_n search_on high_nand_mid VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHIGH_NAND_N2 high_nand_mid step_on VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHIGH_NAND_P1 high_close_n search_on VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHIGH_NAND_P2 high_close_n step_on VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHIGH_CLOSE_N high_close high_close_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHIGH_CLOSE_P high_close high_close_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* AUTO-ZERO DECODE
* Each auto-zero switch is closed while its line is high or SEARCH is low, so asleep it ties the
* stage input to its grounded output and no input node floats.
XMAZ1_NAND_N1 az1_close az1_vdda_n az1_nand_mid VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAZ1_NAND_N2 az1_nand_mid search_on VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAZ1_NAND_P1 az1_close az1_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAZ1_NAND_P2 az1_close search_on VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAZ1_OPEN_N az1_close_n az1_close VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMAZ1_OPEN_P az1_close_n az1_close VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAZ2_NAND_N1 az2_close az2_vdda_n az2_nand_mid VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAZ2_NAND_N2 az2_nand_mid search_on VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAZ2_NAND_P1 az2_close az2_vdda_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAZ2_NAND_P2 az2_close search_on VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAZ2_OPEN_N az2_close_n az2_close VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMAZ2_OPEN_P az2_close_n az2_close VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAZ3_DELAY_N az3_delay az2_close VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=4 holds AZ3 13 to 19 ns past AZ2
XMAZ3_DELAY_P az3_delay az2_close VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAZ3_CLOSE_N az3_close az3_delay VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAZ3_CLOSE_P az3_close az3_delay VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAZ3_OPEN_N az3_close_n az3_close VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMAZ3_OPEN_P az3_close_n az3_close VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT SELECT
* Low-threshold gates, because standard devices leave over 100 kohm at mid-supply at ss, -40 C
* and 1.62 V. The level switches add to the divider's 45 kohm source resistance at the gate.
XMVIN_N VIN search_off FILT_IN VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ below 8 kohm over VIN at every corner
XMVIN_P VIN search_on FILT_IN VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLOW_N v_low low_close FILT_IN VSSA sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ near 4 kohm at ss, -40 C
XMLOW_P v_low low_close_n FILT_IN VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMHIGH_N v_high high_close FILT_IN VSSA sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMHIGH_P v_high high_close_n FILT_IN VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* DIVIDER
* Only the header switches the string, so asleep every tap rests at VSSA through R_bot. The kit
* gives a resistor head neither tempco nor the body's corner shift, so the R_top and R_bot
* segments carry the same 4.9% of head as the R_hi and R_lo units, and the taps stay ratiometric.
XMDIV_HEAD div_top search_off VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ about 0.3 kohm, shortens R_top
XRTOP1 div_top top1 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.58 $ 4.56 kohm, 19 of them with the header make 87.0 kohm
XRTOP2 top1 top2 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.58
XRTOP3 top2 top3 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.58
XRTOP4 top3 top4 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.58
XRTOP5 top4 top5 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.58
XRTOP6 top5 top6 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.58
XRTOP7 top6 top7 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.58
XRTOP8 top7 top8 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.58
XRTOP9 top8 top9 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.58
XRTOP10 top9 top10 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.58
XRTOP11 top10 top11 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.58
XRTOP12 top11 top12 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.58
XRTOP13 top12 top13 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.58
XRTOP14 top13 top14 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.58
XRTOP15 top14 top15 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.58
XRTOP16 top15 top16 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.58
XRTOP17 top16 top17 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.58
XRTOP18 top17 top18 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.58
XRTOP19 top18 v_high VSSA sky130_fd_pr__res_high_po w=1.41 l=18.58

* R_hi and R_lo: ten units, each two parallel w=5.73 resistors, 3 sigma of K near 0.1% of K
XRHI1A v_high hi1 VSSA sky130_fd_pr__res_high_po w=5.73 l={length_above}
XRHI1B v_high hi1 VSSA sky130_fd_pr__res_high_po w=5.73 l={length_above}
XRHI2A hi1 hi2 VSSA sky130_fd_pr__res_high_po w=5.73 l={length_above}
XRHI2B hi1 hi2 VSSA sky130_fd_pr__res_high_po w=5.73 l={length_above}
XRHI3A hi2 v_thr VSSA sky130_fd_pr__res_high_po w=5.73 l={length_above}
XRHI3B hi2 v_thr VSSA sky130_fd_pr__res_high_po w=5.73 l={length_above}
XRLO1A v_thr lo1 VSSA sky130_fd_pr__res_high_po w=5.73 l={length_below}
XRLO1B v_thr lo1 VSSA sky130_fd_pr__res_high_po w=5.73 l={length_below}
XRLO2A lo1 lo2 VSSA sky130_fd_pr__res_high_po w=5.73 l={length_below}
XRLO2B lo1 lo2 VSSA sky130_fd_pr__res_high_po w=5.73 l={length_below}
XRLO3A lo2 lo3 VSSA sky130_fd_pr__res_high_po w=5.73 l={length_below}
XRLO3B lo2 lo3 VSSA sky130_fd_pr__res_high_po w=5.73 l={length_below}
XRLO4A lo3 lo4 VSSA sky130_fd_pr__res_high_po w=5.73 l={length_below}
XRLO4B lo3 lo4 VSSA sky130_fd_pr__res_high_po w=5.73 l={length_below}
XRLO5A lo4 lo5 VSSA sky130_fd_pr__res_high_po w=5.73 l={length_below}
XRLO5B lo4 lo5 VSSA sky130_fd_pr__res_high_po w=5.73 l={length_below}
XRLO6A lo5 lo6 VSSA sky130_fd_pr__res_high_po w=5.73 l={length_below}
XRLO6B lo5 lo6 VSSA sky130_fd_pr__res_high_po w=5.73 l={length_below}
XRLO7A lo6 v_low VSSA sky130_fd_pr__res_high_po w=5.73 l={length_below}
XRLO7B lo6 v_low VSSA sky130_fd_pr__res_high_po w=5.73 l={length_below}

XRBOT1 v_low bot1 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.65 $ 4.58 kohm, the string draws 10 uA at 1.8 V
XRBOT2 bot1 bot2 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.65
XRBOT3 bot2 bot3 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.65
XRBOT4 bot3 bot4 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.65
XRBOT5 bot4 bot5 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.65
XRBOT6 bot5 bot6 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.65
XRBOT7 bot6 bot7 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.65
XRBOT8 bot7 bot8 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.65
XRBOT9 bot8 bot9 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.65
XRBOT10 bot9 bot10 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.65
XRBOT11 bot10 bot11 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.65
XRBOT12 bot11 bot12 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.65
XRBOT13 bot12 bot13 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.65
XRBOT14 bot13 bot14 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.65
XRBOT15 bot14 bot15 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.65
XRBOT16 bot15 bot16 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.65
XRBOT17 bot16 bot17 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.65
XRBOT18 bot17 bot18 VSSA sky130_fd_pr__res_high_po w=1.41 l=18.65
XRBOT19 bot18 VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=18.65

* SAMPLING CAPACITORS
* X1 moves by (VOUT rise)*Ca/C_X1 and by -(V_THR - V_LOW)*Cb/C_X1 at the step, so the stray
* capacitance of X1 cancels and Ca/Cb sets the threshold.
XMSENSE_N VOUT search_on sense VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ below 0.3 ns with Ca
XMSENSE_P VOUT search_off sense VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSENSE_REST sense search_off VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA x1 sense sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF, about 27 fF on VOUT
XCB x1 ref sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMREF_THR_N v_thr step_off ref VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF_THR_P v_thr step_on ref VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMREF_LOW_N v_low step_on ref VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF_LOW_P v_low step_off ref VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FIRST STAGE
* Low-threshold inverters, because standard ones sit in deep subthreshold at trip at ss and
* 1.62 V. Short channels keep each stage near 0.5 ns, and three auto-zeroed stages make up
* the gain.
* In each auto-zero switch the device that sees no gate drive once its stage is pushed off by the
* step is a standard one, so it holds the input node with picoamperes at 125 C.
XMSTAGE1_HEAD stage1_supply search_off VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ below 20 mV drop
XMSTAGE1_N y1 x1 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSTAGE1_P y1 x1 stage1_supply stage1_supply sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAZ1_N x1 az1_close y1 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMAZ1_P x1 az1_close_n y1 VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSTAGE1_REST y1 search_off VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCC1 y1 x2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 105 fF, the AZ2 charge q comes back to Y1 as q/Cc

* SECOND STAGE
XMSTAGE2_HEAD stage2_supply search_off VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSTAGE2_N y2 x2 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSTAGE2_P y2 x2 stage2_supply stage2_supply sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAZ2_N x2 az2_close y2 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMAZ2_P x2 az2_close_n y2 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSTAGE2_REST y2 search_off VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCC2 y2 x3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* THIRD STAGE
* Released 13 to 19 ns after the second, so it takes up most of the kick that AZ2 leaves on
* Y2, and the first buffer's trip offset is divided by all three gains. X3 is driven far from
* trip by the step, so both auto-zero devices are standard.
XMSTAGE3_HEAD stage3_supply search_off VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSTAGE3_N y3 x3 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSTAGE3_P y3 x3 stage3_supply stage3_supply sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAZ3_N x3 az3_close y3 VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, to take up the AZ2 kick within the delay
XMAZ3_P x3 az3_close_n y3 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSTAGE3_REST y3 search_off VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT BUFFER
* The first buffer copies the third stage with its own header, so it trips near the auto-zeroed
* level of Y3. Asleep its output is held at VDDA and the NAND keeps CMP low.
XMBUFFER_HEAD buffer_supply search_off VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBUFFER1_N buffer1 y3 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBUFFER1_P buffer1 y3 buffer_supply buffer_supply sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBUFFER1_REST buffer1 search_on VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCMP_NAND_N1 cmp_nand buffer1 cmp_nand_mid VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCMP_NAND_N2 cmp_nand_mid search_on VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCMP_NAND_P1 cmp_nand buffer1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCMP_NAND_P2 cmp_nand search_on VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCMP_AND_N cmp_and cmp_nand VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCMP_AND_P cmp_and cmp_nand VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LEVEL SHIFTER TO VCCD
XMCMP_SHIFT_N1 cmp_vccd_n cmp_and VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCMP_SHIFT_N2 cmp_vccd cmp_nand VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCMP_SHIFT_P1 cmp_vccd_n cmp_vccd VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCMP_SHIFT_P2 cmp_vccd cmp_vccd_n VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VDDA PRESENT
XMVDDA_LOST_N vdda_lost VDDA VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMVDDA_LOST_P vdda_lost VDDA VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCMP_LOST cmp_vccd vdda_lost VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMPARATOR OUTPUT
XMCMP_N CMP cmp_vccd_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCMP_P CMP cmp_vccd_n VCCD VCCD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOAD ESTIMATE
Cw_filt_in FILT_IN VSSA 5f
Cw_x1 x1 VSSA 3f
Cw_x2 x2 VSSA 3f
Cw_x3 x3 VSSA 3f
Cw_ref ref VSSA 3f
Cw_sense sense VSSA 3f
.ends gurbq_search
