.subckt gurbq_ota VDDA VSSA INP INN OUT IBIAS PD PD_B

* INPUT PAIR
XM1 drain_p INP tail VSSA sky130_fd_pr__nfet_01v8_lvt w=4.7 l=4.4 nf=1 ad=1.363 as=1.363 pd=9.98 ps=9.98 $ gm/ID near 14, 1.7 mV at 1 sigma; one finger, as the kit's two-finger bin has no valid model at 125 C
XM2 drain_n INN tail VSSA sky130_fd_pr__nfet_01v8_lvt w=4.7 l=4.4 nf=1 ad=1.363 as=1.363 pd=9.98 ps=9.98

* TAIL MIRROR
* Half-size copies of the pair hold the diode's drain at the tail voltage, so the
* tail copies IBIAS at any common mode.
XM15 IBIAS INP replica VSSA sky130_fd_pr__nfet_01v8_lvt w=2.35 l=2.2 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28 $ same current density as the pair
XM16 IBIAS INN replica VSSA sky130_fd_pr__nfet_01v8_lvt w=2.35 l=2.2 nf=1 ad=0.6815 as=0.6815 pd=5.28 ps=5.28
XM3 replica IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=16.5 l=2 nf=4 ad=2.393 as=3.589 pd=17.66 ps=26.49 $ 3% wider than the tail, gm near 26.7 uS at 4 uA
XM4 tail IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ weak inversion, low saturation voltage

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


.ends gurbq_ota
