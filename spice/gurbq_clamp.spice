.subckt gurbq_clamp VX VOUT VCM CLAMP CLAMP_B VDDA VSSA

* VX CLAMP
* The dummies are 10/16 of the switch rather than half, because the sub-ns CLAMP edge
* puts more than half of the channel charge on the large capacitor side.
XMX VX CLAMP VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 0.71 kohm at ss -40 C 1.62 V, lvt vth lowest near l=0.3
XMXD VX CLAMP_B VX VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ nulls release step over corners

* VOUT CLAMP
XMO VOUT CLAMP VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMOD VOUT CLAMP_B VOUT VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* WIRE LOAD ESTIMATE
Cw_vx VX VSSA 10f
Cw_vout VOUT VSSA 10f
.ends gurbq_clamp
