.subckt gurbq_bias VDDA VSSA IB1 IB2 PD PD_B TH0 TH1 TH2 TH3 TH4 TH5 TH6 BIAS_OK

* BETA MULTIPLIER
* Fingers are separate instances because ngspice bins an nf device by its total width.
XMP1A ng pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same finger as the outputs
XMP1B ng pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1C ng pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1D ng pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2A pg pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2B pg pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2C pg pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2D pg pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 ng ng VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, near strong inversion, so the current outgrows 1/R with temperature
XMN2A n2 ng src VSSA sky130_fd_pr__nfet_01v8 w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2B n2 ng src VSSA sky130_fd_pr__nfet_01v8 w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2C n2 ng src VSSA sky130_fd_pr__nfet_01v8 w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2D n2 ng src VSSA sky130_fd_pr__nfet_01v8 w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The cascode keeps the drain of the wide side off the supply. Its gate on the
* reference line leaves about 0.2 V across the wide side.
XMK2 pg ng n2 VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR1 src rbot VSSA sky130_fd_pr__res_high_po w=0.5 l=116.15 $ about 79 kohm, centres the cutoff windows of the locked corners on their codes
XMR rbot PD_B VSSA VSSA sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ under 1% of R

* START-UP
* The injector runs while the bias-good node is high, so it stops once the copy
* current beats the pull-up. PD_B cuts it off in sleep.
XMS1 pg okn sx VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so that the gate line does not overshoot; settles code 7 at ff, 125 C, high res and cap within 1 us
XMS2 sx PD_B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* POWER-DOWN
XMD1 pg PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2 ng PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT MIRROR BASE
XMB1A IB1 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1B IB1 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1C IB1 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1D IB1 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1E IB1 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2A IB2 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2B IB2 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2C IB2 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2D IB2 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2E IB2 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TRIM LEGS
* Every leg is one 2 um finger, and its length sets a geometric step of 1.10 in
* cutoff, about 1.15 in current.
XMI0N thb0 TH0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI0P thb0 TH0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT0N gl0 TH0 pg VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT0P gl0 thb0 pg VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU0 gl0 TH0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML0A IB1 gl0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=5.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ leg 1
XML0B IB2 gl0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=5.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMI1N thb1 TH1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1P thb1 TH1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT1N gl1 TH1 pg VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT1P gl1 thb1 pg VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU1 gl1 TH1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML1A IB1 gl1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4.73 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ leg 2
XML1B IB2 gl1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4.73 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMI2N thb2 TH2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P thb2 TH2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2N gl2 TH2 pg VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2P gl2 thb2 pg VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU2 gl2 TH2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML2A IB1 gl2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4.04 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ leg 3
XML2B IB2 gl2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4.04 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMI3N thb3 TH3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3P thb3 TH3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT3N gl3 TH3 pg VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT3P gl3 thb3 pg VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU3 gl3 TH3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML3A IB1 gl3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=3.44 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ leg 4
XML3B IB2 gl3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=3.44 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMI4N thb4 TH4 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI4P thb4 TH4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT4N gl4 TH4 pg VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT4P gl4 thb4 pg VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU4 gl4 TH4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML4A IB1 gl4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2.94 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ leg 5
XML4B IB2 gl4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2.94 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMI5N thb5 TH5 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI5P thb5 TH5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT5N gl5 TH5 pg VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT5P gl5 thb5 pg VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU5 gl5 TH5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML5A IB1 gl5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ leg 6
XML5B IB2 gl5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMI6N thb6 TH6 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI6P thb6 TH6 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT6N gl6 TH6 pg VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT6P gl6 thb6 pg VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU6 gl6 TH6 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML6A IB1 gl6 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2.12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ leg 7
XML6B IB2 gl6 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2.12 ad=0.58 as=0.58 pd=4.58 ps=4.58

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

* WIRE LOAD ESTIMATE
Cw_pg pg VSSA 20f
Cw_ng ng VSSA 10f
Cw_okn okn VSSA 5f
Cw_BIAS_OK BIAS_OK VSSA 10f
Cw_IB1 IB1 VSSA 20f
Cw_IB2 IB2 VSSA 20f

.ends gurbq_bias
