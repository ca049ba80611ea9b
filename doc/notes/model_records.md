# Records made with the real-number model

model/gurbq_model.sv writes the macro as its equations. Each OTA delivers gm (in+ − in−), clipped
at ± its tail current and passed through a first-order lag that gives the phase of its gm at
1 MHz. The two integrators are

- C1 dVX/dt = I1 − go1 (VX − VCM)
- C2 dVOUT/dt = I2 − go2 (VOUT − VCM) + CF dVIN/dt

and both nodes sit at VCM while RUN is low. BIAS_OK rises T_BIAS after EN while VDDA is above
BIAS_LEVEL and above 1.75 VCM (the level trip of gurbq_good), and the OTAs have no current before
it. rtl/gurbq_seq.sv runs beside the equations and gives RUN, READY and the internal code, and an
internal code away from the measured one scales the currents by CURRENT_STEP and gm by GM_STEP per
code. The model bench measures both steps at each corner (below). During a trim search the OTA1
equation takes V_LOW or V_HIGH in place of VIN, and the comparator is its equation: it holds VOUT
as AZ2 falls and gives CMP = (VOUT − held) > THRESHOLD_FRACTION (V_HIGH − V_LOW).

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

From `signoff run signoff/gurbq.toml` on commit 8401e58, core and bias extracted, the other blocks
as schematics:

| Corner | Internal code | Transistors | Model | Error |
|---|---|---|---|---|
| tt | 10 | 0.9958 MHz | 0.9911 MHz | −0.47% |
| ss_cold | 16 | 1.0102 MHz | 1.0060 MHz | −0.42% |
| ff_hot | 4 | 1.0508 MHz | 1.0454 MHz | −0.52% |

The transistors' figure at tt equals the ac bench's (0.9958 MHz). On an ideal Butterworth
(25 µS, no lag, conductance or coupling) the model bench's search gives 1.0004 MHz against
1.0000 MHz, and with a 10 ns lag on the first OTA 1.0422 MHz against 1.0419 MHz from the transfer
function.

## Wake-up over the trim codes at tt

`make model-wakeup` runs the model bench at tt, then the model from its figures at every pin code
(bench/model_wakeup_tb.sv), with the input 200 mV above VCM and a 10 MHz clock. Wake-up is EN to
VOUT within 2 mV of its final value, as in the wakeup bench. Run on the tree of commit c4bd903:

| Trim code | Internal code | Wake-up | READY |
|---|---|---|---|
| 0 | 2 | 2.37 µs | 3.03 µs |
| 1 | 4 | 2.19 µs | 3.03 µs |
| 2 | 6 | 2.03 µs | 3.03 µs |
| 3 | 8 | 1.88 µs | 3.03 µs |
| 4 | 10 | 1.75 µs | 3.03 µs |
| 5 | 12 | 1.64 µs | 3.03 µs |
| 6 | 14 | 1.53 µs | 3.03 µs |
| 7 | 16 | 1.44 µs | 3.03 µs |

The wakeup bench on transistors gave 1.76 µs and READY at 3.02 µs at tt on internal code 10 in the
same sign-off run, so the model's figure at the measured code agrees. Away from code 10 the figures
rest on the fixed steps above and on a bias start-up that does not change with the code, which we
have not compared with the transistors code by code. READY comes from the
sequencer's clocks alone, so its margin over the output shrinks to 0.66 µs at pin code 0.

## Ladder, search and wake-up at each corner

Since commit 7a728aa the model bench also runs the OTA deck at internal codes 0 and 18 and takes
GM_STEP and CURRENT_STEP as the eighteenth root of the ratio of gm1 + gm2 and of the tail currents
between them. It then runs the model's own search and reads the cutoff on the code that the model
keeps, on the model and on the transistors, and the wake-up at the corner's pin code, 200 mV above
VCM, on the model and on a transistor deck with the sequencer's RTL (bench/model_wake.inc). From
`signoff run signoff/gurbq.toml` in CI on commit 7a728aa, core and bias extracted:

| Corner | GM_STEP | CURRENT_STEP | Model's code | Cutoff on it, transistors and model | Wake-up, transistors and model |
|---|---|---|---|---|---|
| tt | 1.0491 | 1.0728 | 10 | 0.9971 and 0.9926 MHz (−0.45%) | 1.757 and 1.751 µs (−0.37%) |
| ss_cold | 1.0550 | 1.0736 | 15 | 0.9678 and 0.9597 MHz (−0.84%) | 1.857 and 1.869 µs (+0.62%) |
| ff_hot | 1.0411 | 1.0641 | 3 | 1.0003 and 0.9975 MHz (−0.28%) | 1.692 and 1.670 µs (−1.33%) |

The transistors' own search keeps 16 at ss_cold and 4 at ff_hot, so the model's boundary between
codes sits a fraction of a step lower there. We have not traced the difference. The model's
comparator has no offset or delay, and each OTA's excess delay is a single pole, and either can
move the boundary by that much. The wake-up figures replace the record at tt above as the
comparison at the corner's code, and rows model_searched_agreement (±3%) and
model_wakeup_agreement (±5%) now hold them in CI.

