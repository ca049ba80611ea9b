.subckt gurbq_bias VDDA VSSA IB1 IB2 PD PD_B
+ TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16 TH17 BIAS_OK

* BETA MULTIPLIER
* Fingers are separate instances because ngspice bins an nf device by its total width. The multiplier
* carries twice the base's current, so the gate line with its eighteen legs settles within 1 us.
XMP1A ng pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same finger as the outputs
XMP1B ng pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1C ng pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1D ng pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1E ng pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1F ng pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1G ng pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1H ng pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1I ng pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1J ng pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1K ng pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1L ng pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1M ng pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1N ng pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1O ng pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1P ng pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2A pg pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2B pg pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2C pg pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2D pg pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2E pg pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2F pg pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2G pg pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2H pg pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2I pg pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2J pg pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2K pg pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2L pg pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2M pg pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2N pg pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2O pg pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2P pg pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 ng ng VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.25 l=7 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ long, near strong inversion, so the current outgrows 1/R with temperature
XMN2A n2 ng src VSSA sky130_fd_pr__nfet_01v8 w=2.25 l=7 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XMN2B n2 ng src VSSA sky130_fd_pr__nfet_01v8 w=2.25 l=7 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XMN2C n2 ng src VSSA sky130_fd_pr__nfet_01v8 w=2.25 l=7 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XMN2D n2 ng src VSSA sky130_fd_pr__nfet_01v8 w=2.25 l=7 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
* The cascode keeps the drain of the wide side off the supply. Its gate on the
* reference line leaves about 0.2 V across the wide side.
XMK2A pg ng n2 VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK2B pg ng n2 VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Four equal segments, as drawn, because each segment's contact heads add to R.
XR1A src r1 VSSA sky130_fd_pr__res_high_po w=0.5 l=12.0 $ about 33 kohm in all
XR1B r1 r2 VSSA sky130_fd_pr__res_high_po w=0.5 l=12.0
XR1C r2 r3 VSSA sky130_fd_pr__res_high_po w=0.5 l=12.0
XR1D r3 rbot VSSA sky130_fd_pr__res_high_po w=0.5 l=12.0
XMRA rbot PD_B VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ under 1% of R
XMRB rbot PD_B VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMRC rbot PD_B VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMRD rbot PD_B VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* START-UP
* The injector runs while the bias-good node is high, so it stops once the copy
* current beats the pull-up. PD_B cuts it off in sleep.
XMS1 pg okn sx VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so that the gate line does not overshoot
XMS2 sx PD_B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* POWER-DOWN
XMD1 pg PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2 ng PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT MIRROR BASE
XMB1A IB1 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1B IB1 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1C IB1 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1D IB1 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1E IB1 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1F IB1 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1G IB1 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1H IB1 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2A IB2 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2B IB2 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2C IB2 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2D IB2 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2E IB2 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2F IB2 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2G IB2 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2H IB2 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIM LEGS
* Internal code k turns on legs 0 to k - 1, each about 7.4% more current and 5% more cutoff.
XLEGS VDDA VSSA pg IB1 IB2
+ TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 TH16 TH17 gurbq_trim_legs

* BIAS GOOD
* The pull-up is lvt so that it still beats a stopped multiplier while VDDA ramps.
XMC1 okn ng VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the reference
XMC2A okn VSSA pu1 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.4 uA, a quarter of the copy
XMC2B pu1 VSSA pu2 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC2C pu2 VSSA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH1 okn BIAS_OK hx VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH2 hx ng VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ extra pull-down while BIAS_OK is high
XMO1 BIAS_OK okn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO2 BIAS_OK okn VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends gurbq_bias
