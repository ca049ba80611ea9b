# Records made with the real-number model

model/gurbq_model.sv writes the macro as its equations. Each OTA delivers gm (in+ − in−), clipped
at ± its tail current and passed through a first-order lag that gives the phase of its gm at
1 MHz. The two integrators are

- C1 dVX/dt = I1 − go1 (VX − VCM)
- C2 dVOUT/dt = I2 − go2 (VOUT − VCM) + CF dVIN/dt

and both nodes sit at VCM while RUN is low. BIAS_OK rises T_BIAS after EN while VDDA is above
BIAS_LEVEL and above 1.9 VCM (the supply-good of gurbq_good), and the OTAs have no current before
it. A trim code away from the measured one scales the currents by 1.15 and gm by 1.10 per step. rtl/gurbq_seq.sv runs beside the equations and gives
RUN and READY.

## Parameters from the transistors

The model bench (bench/model.py) takes every parameter at the corner it runs. It finds the trim
code and the cutoff as the ac bench does, then holds VX and VOUT of an awake macro at mid-supply
and drives VIN, VX and VOUT in turn (bench/model_ota.inc):

| Parameter | Taken from |
|---|---|
| GM1, LAG1 | current into VX for VIN against VOUT, at 1 kHz and its phase at 1 MHz |
| GM2, LAG2 | current into VOUT for VX, likewise |
| GO1, C1 | admittance of VX, real part at 1 kHz, imaginary part at 1 MHz |
| GO2, C2 | admittance of VOUT less GM2, likewise |
| CF | current into VOUT for VIN, at 1 MHz |
| ITAIL1, ITAIL2 | output current with the input 0.3 V off mid-supply |
| T_BIAS | EN to BIAS_OK in a transient |

We take C1 and C2 from the held nodes rather than from the capacitors of the extracted netlist,
because the devices add 0.13 pF to VX (6.03 pF against 5.90 pF of MIM and wiring at tt). The
first OTA's input pair also couples VIN to VOUT with about 54 fF. A linear analysis of the in-place
admittances, in a one-off script, puts the model's cutoff 3.5 to 5.1% high with the netlist's capacitors and without CF,
and 1.3 to 1.4% high with the in-place capacitances and without CF.

Run with `signoff sim` on the extracted core, the other blocks as schematics, one ngspice thread,
the bench takes 24 to 26 s at each corner:

| Corner | Code | Transistors | Model | Error |
|---|---|---|---|---|
| tt | 4 | 1.0525 MHz | 1.0475 MHz | −0.48% |
| ss_cold | 6 | 1.0099 MHz | 1.0057 MHz | −0.42% |
| ff_hot | 0 | 1.0028 MHz | 0.9977 MHz | −0.51% |

The transistors' figure at tt equals the ac bench's (1.0525 MHz). On an ideal Butterworth
(25 µS, no lag, conductance or coupling) the model bench's search gives 1.0004 MHz against
1.0000 MHz, and with a 10 ns lag on the first OTA 1.0422 MHz against 1.0419 MHz from the transfer
function.

## Wake-up over the trim codes at tt

`make model-wakeup` runs the model bench at tt, then the model from its figures at all eight codes
(bench/model_wakeup_tb.sv), with the input 200 mV above VCM and a 10 MHz clock. Wake-up is EN to
VOUT within 2 mV of its final value, as in the wakeup bench.

| Trim code | Wake-up | READY |
|---|---|---|
| 0 | 2.25 µs | 3.03 µs |
| 1 | 2.08 µs | 3.03 µs |
| 2 | 1.94 µs | 3.03 µs |
| 3 | 1.80 µs | 3.03 µs |
| 4 | 1.69 µs | 3.03 µs |
| 5 | 1.58 µs | 3.03 µs |
| 6 | 1.48 µs | 3.03 µs |
| 7 | 1.40 µs | 3.03 µs |

The wakeup bench on transistors gave 1.69 µs and READY at 3.03 µs at tt on code 4 when this was
recorded, so the model's figure at the measured code agrees. Away from code 4 the figures rest on
the fixed steps above and on a bias start-up that does not change with the code, which we have not
checked on transistors. READY comes from the sequencer's clocks alone, so its margin over the output
shrinks to 0.78 µs at code 0.
