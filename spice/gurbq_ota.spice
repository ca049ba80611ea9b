.subckt gurbq_ota VDDA VSSA INP INN OUT IBIAS PD PD_B

* INPUT PAIR
XM1 drain_p INP tail VSSA sky130_fd_pr__nfet_01v8_lvt w=4.7 l=4.4 nf=2 ad=0.6815 as=1.363 pd=5.28 ps=10.56 $ gm/ID near 14, 1.7 mV at 1 sigma
XM2 drain_n INN tail VSSA sky130_fd_pr__nfet_01v8_lvt w=4.7 l=4.4 nf=2 ad=0.6815 as=1.363 pd=5.28 ps=10.56

* TAIL MIRROR
XM3 IBIAS IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ weak inversion, low saturation voltage
XM4 tail IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* PMOS LOADS AND MIRRORS
XM5 drain_p drain_p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.3 l=2.8 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ gm/ID near 5 sets the mirror offset
XM6 OUT drain_p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.3 l=2.8 ad=0.377 as=0.377 pd=3.18 ps=3.18
XM7 drain_n drain_n VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.3 l=2.8 ad=0.377 as=0.377 pd=3.18 ps=3.18
XM8 turn drain_n VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.3 l=2.8 ad=0.377 as=0.377 pd=3.18 ps=3.18

* NMOS OUTPUT MIRROR
XM9 turn turn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.8 l=3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ gm/ID near 7
XM10 OUT turn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.8 l=3 ad=0.232 as=0.232 pd=2.18 ps=2.18

* POWER-DOWN SWITCHES
XM11 IBIAS PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, negligible leak from IBIAS
XM12 turn PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM13 drain_p PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM14 drain_n PD_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOAD ESTIMATE
Cw_drain_p drain_p VSSA 3f
Cw_drain_n drain_n VSSA 3f
Cw_turn turn VSSA 3f
Cw_tail tail VSSA 3f
Cw_OUT OUT VSSA 5f

.ends gurbq_ota
