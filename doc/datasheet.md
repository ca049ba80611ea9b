# gurbq: duty-cycled 1 MHz low-pass filter

gurbq is a second-order Butterworth gm-C low-pass filter with a 1 MHz cutoff, an analog hard macro
for SKY130 that sits between a current-sense amplifier and an ADC. It sleeps between conversions
with its integrator nodes clamped at VCM, wakes from EN in under 2 µs, and raises READY once its
output is valid. A constant-gm bias with nineteen trim codes sets the OTAs' transconductance, and
the 3-bit TRIM pins select every other code. Over temperature the design holds the cutoff by the
inversion levels of its bias and input pairs, with no second trim.

## Block diagram

```
             VCM ──────────────┬───────────────┐
                            clamp            clamp
  VIN ──►┌───────┐  VX   ┌─────┴─┐             │
         │ OTA1  ├───┬──►│ OTA2  ├──────┬──────┴──► VOUT (to the ADC, 0.5 pF)
  VOUT ─►└───┬───┘   C1  └───┬───┘      C2
             │IB1            │IB2
         ┌───┴───────────────┴───┐     ┌──────────┐   RUN  ┌───────────┐
         │ constant-gm bias,     ├────►│ drivers, ├───────►│ sequencer ├──► READY
         │ 18 trim legs          │ OK  │ shifters │BIAS_OK │ (RTL)     │◄── CLK, RST_N
  EN ───►└───────────────────────┘     │ decode   │◄───────┤           │◄── EN, TRIM
                                       └──────────┘ CODE   └───────────┘
```

The cutoff is gm/(2π√(C1·C2)) and Q is √(C2/C1) with C2 half of C1 (the ADC input counts in
C2), so Q is set by the capacitor ratio and the matching of the two OTAs. The drawn core, both OTAs
and the MIM array, is 142.5 by 101 µm, and the drawn bias is 68.8 by 115.6 µm. Beside the bias, a
supply-good comparator (gurbq_good) holds BIAS_OK low while VDDA is below 1.75 VCM or falling
fast.

![Drawn core](gurbq_core.png)

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDDA | supply | | analog supply |
| VSSA | supply | | ground of both domains |
| VCCD | supply | | logic supply |
| VIN | input | VDDA | signal, centred on VCM |
| VOUT | output | VDDA | filtered signal to the ADC's sampling input |
| VCM | input | VDDA | reference, held on VX and VOUT in sleep |
| EN | input | VCCD | wake request, asynchronous |
| CLK | input | VCCD | sequencer clock |
| RST_N | input | VCCD | asynchronous reset of the sequencer, active low |
| TRIM[2:0] | input | VCCD | bias trim code, static |
| READY | output | VCCD | VOUT is valid and the bias is good |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 1.62 | 1.8 | 1.98 | V |
| VCCD | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | −40 | 27 | 125 | C |
| CLK frequency | | 10 | | MHz |
| VCM | 0.45 VDDA | VDDA/2 | VDDA/1.8 | V |
| VCM source resistance | | 2 | | kΩ |
| VIN source resistance | | 1 | | kΩ |
| Load on VOUT | | 0.5 | | pF |

Over 1.62 to 1.98 V the VCM range is 0.73 to 0.90 V at the low supply and 0.89 to 1.10 V at the
high one, so a fixed 0.9 V reference lies inside it at every supply. The OTAs hold VOUT at
VCM + 200 mV down to VDDA = VCM + 0.57 V at ss and −40 C and VCM + 0.70 V at ff and 125 C, so a
fixed 0.9 V keeps 130 mV and 21 mV of supply in hand at the two corners (doc/notes/vcm_range.md).
The supply-good comparator holds BIAS_OK low below VDDA = 1.75 VCM, 1.575 V for a fixed 0.9 V.
A VCM taken from a divider of VDDA moves with the comparator's tap, so the level trip never fires.
BIAS_OK then rests on the bias's own detector and on the fall detector, which catches fast dips
only, and on a slow sag READY stays high while the OTAs run out of headroom. READY keeps its
promise through slow supply events only with VCM from a reference that does not follow VDDA.

## Electrical characteristics

The figures come from `signoff run signoff/gurbq.toml` in CI on a clean clone of commit 1e41d04. The
core and the bias are simulated from their extracted layouts, and the clamps, drivers and
supply-good comparator from their schematics. Typ is the tt corner (1.8 V, 27 C). Min and max are
taken over tt, ss_cold (ss, 1.62 V, −40 C, res and cap high) and ff_hot (ff, 1.98 V, 125 C, res and
cap low). The cutoff also spans −40, 27 and 125 C and 1.62 and 1.98 V at each corner, with the
corner's trim code.

| Parameter | Conditions | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Cutoff (−3 dB) | every supply and temperature, trim at 27 C | 0.946 | 0.997 | 1.049 | MHz |
| Passband gain | 10 kHz | −0.048 | −0.045 | −0.045 | dB |
| Peaking | above the 10 kHz gain | 0.012 | 0.019 | 0.034 | dB |
| THD | 100 mVpp, 100 kHz | −76.3 | −74.1 | −74.1 | dBc |
| Output offset | mismatch, mean ± 3σ, 30 samples at tt | −12.9 | | 11.6 | mV |
| Output noise | 1 kHz to 10 MHz, estimate from .noise | 120 | 143 | 176 | µVrms |
| Wake-up | EN to VOUT within 2 mV, 200 mV above VCM | 1.69 | 1.76 | 1.86 | µs |
| Bias start-up | to within 5% of its final current | 0.51 | 0.68 | 0.84 | µs |
| Phase margin | smaller of the two loops | 64.0 | 64.4 | 64.6 | ° |
| Active current | VDDA and VCCD, tt | | 38.1 | | µA |
| Sleep current | VDDA and VCCD, ff_hot | | | 0.43 | µA |
| Alias rejection | 4 MHz tone below 200 kHz tone, woken by the sequencer | 27.1 | 28.0 | 28.0 | dB |

The offset estimate moved from ±7.1 mV to about ±12 mV when the ladder added devices ahead of the
OTAs in the netlist, because the 30 fixed seeds then fall on other draws (doc/notes/offset_sample_spread.md).

The curves below come from `make plots` (scripts/datasheet_plots.py) on commit 1e41d04, with the
same netlists. The cutoff against temperature is taken at 1.8 V with each process corner's own pin
code. It stays within 0.980 to 0.997 MHz at tt, 0.970 to 1.034 MHz at ss with res and cap high, and
0.981 to 1.032 MHz at ff with res and cap low.

![Response at the three corners](response.png)

![Cutoff against temperature](cutoff_temperature.png)

## Trim

The bias output mirror has a base and eighteen legs, each adding about 7.4% of the current already
on, so each internal code moves the cutoff by about 5%. The sequencer maps pin code k on TRIM to
internal code 2k + 2 and drives it on a five-bit bus, and gurbq_drv decodes the bus into eighteen
thermometer lines. The pins therefore keep eight codes, 10% apart, and two internal codes lie
beyond each end of the pin range. Cutoff at 27 C and 1.8 V on the nominal die of each process
corner, from the drift bench of the same run (figures in MHz):

| Internal code | Pin code | tt | ss, res and cap high | ff, res and cap low |
|---|---|---|---|---|
| 0 |  | 0.600 | 0.454 | 0.836 |
| 1 |  | 0.633 | 0.479 | 0.879 |
| 2 | 0 | 0.667 | 0.506 | 0.925 |
| 3 |  | 0.703 | 0.533 | 0.972 |
| 4 | 1 | 0.740 | 0.562 | **1.021** |
| 5 |  | 0.778 | 0.593 | 1.071 |
| 6 | 2 | 0.819 | 0.624 | 1.124 |
| 7 |  | 0.861 | 0.658 | 1.179 |
| 8 | 3 | 0.904 | 0.692 | 1.236 |
| 9 |  | 0.950 | 0.728 | 1.295 |
| 10 | 4 | **0.997** | 0.765 | 1.356 |
| 11 |  | 1.046 | 0.804 | 1.419 |
| 12 | 5 | 1.096 | 0.844 | 1.484 |
| 13 |  | 1.148 | 0.886 | 1.551 |
| 14 | 6 | 1.202 | 0.929 | 1.619 |
| 15 |  | 1.257 | 0.973 | 1.690 |
| 16 | 7 | 1.314 | **1.019** | 1.762 |
| 17 |  | 1.373 | 1.066 | 1.837 |
| 18 |  | 1.434 | 1.115 | 1.913 |

The code in bold is the one that the corner's search, aimed at 1.012 MHz, chooses. Every step
between neighbouring codes lies between 4.2% and 5.6% (row trim_step, 3.5 to 6.5%).

The code is chosen at 27 C and 1.8 V, and the specification's cutoff row holds each process
corner's nominal die on its corner's code. The table below gives that die's window over −40 to
125 C and 1.62 to 1.98 V, relative to its own cutoff at 27 C and 1.8 V (drift bench):

| Corner | Code | Lowest | Highest | Span | 1.98 V less 1.62 V at 27 C |
|---|---|---|---|---|---|
| tt | 10 | −3.5% | +1.3% | 4.8% | 2.9% |
| ss_cold | 16 | −7.2% | +2.9% | 10.1% | 3.0% |
| ff_hot | 4 | −5.3% | +2.5% | 7.9% | 2.8% |

The span is met at tt only against the 6.5% that we aim for, and the supply share is far from
0.5% (doc/notes/cutoff_drift_span.md). Mismatch moves a die away from its corner's cutoff. With the
corner's code at tt, the 30-sample run gives mean ± 3σ of 0.922 to 1.078 MHz, inside the limits
with little to spare. A die that takes its own pin code at 27 C and 1.8 V, by the same search,
lands within about ±5.2% of the target, because the pin codes are 10.4% apart, and then moves by
its own window. In the trimmed bench's 30 samples at tt the readings ran from 0.915 MHz (sample 24
on pin code 4, at −40 C and 1.62 V) to 1.076 MHz, so one die in 30 left the limits. Choose the code
once for each die at 27 C and 1.8 V and hold it on TRIM. The on-chip search will choose among the
internal codes, 5% apart. The trimmed bench is ac only and costs about a minute of CI on 8 cores.

## Wake-up

EN is synchronized to CLK in two stages, and so is BIAS_OK from the bias. The sequencer holds the
clamps two clocks after both are high, then releases them (RUN) and counts 24 clocks before it
raises READY. READY falls at once with EN or with BIAS_OK.

| Event | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| EN to RUN | 0.62 | 0.72 | 0.62 | µs |
| EN to VOUT within 2 mV | 1.76 | 1.86 | 1.69 | µs |
| EN to READY | 3.02 | 3.12 | 3.02 | µs |
| VX against VCM when the clamps open | 5.7 | 10.1 | 5.5 | mV |

The wake-up plot below comes from the same `make plots` run as the curves above.

![Wake-up at tt](wakeup.png)

READY also holds its promise while the supply moves. gurbq_good compares a tap of VDDA with VCM
and holds BIAS_OK low while VDDA is below 1.75 VCM. A second comparator holds it low while the tap
falls below a copy of itself filtered over about 1 µs, which catches a fast dip long before the
level trip. On a ramp of VDDA with EN high, or through a dip, the sequencer starts its count again
once the supply is back. On 20 µs and 100 µs ramps and through a dip of VDDA to 0 V with VCCD held,
VOUT stays within 2 mV of its final value while READY is high (rows ready_hold_ramp20,
ready_hold_ramp100 and ready_hold_dip, at most 0.016, 0.76 and 1.20 mV). This needs VCM from a reference that does not follow
VDDA down. Without VDDA, BIAS_OK and READY are low. Without VCCD, the macro sleeps with its clamps
on.

At both ends of the VCM range, with VIN 200 mV above VCM, READY rises after VOUT is within 2 mV,
and both happen within 5 µs of EN (rows vcm_range_low, vcm_range_high, vcm_ready_low and
vcm_ready_high). READY rises at 3.03 to 3.13 µs, and VOUT has settled 1.25 to 1.34 µs before it.
On a supply ramp with EN high, READY rises 0.73 to 1.03 µs after VDDA has reached 98% and the
bias is good (row ready_after_supply).

## Supply current

| Mode | tt | ff_hot | Unit |
|---|---|---|---|
| Sleep, VDDA and VCCD | 0.093 | 0.427 | µA |
| Active, VDDA and VCCD | 38.1 | 50.4 | µA |
| Active, VCCD alone | 2.2 | 3.7 | µA |

Both modes are measured with CLK running. The specification's 40 µA holds at tt. The active
current rises with the trim code and with temperature, and over the crossed corners of
`make crossings` it reaches 47.6 µA at sf, 125 C, 1.62 V with res and cap high, on internal code 16
(doc/notes/crossings.md).

## Bias layout

gurbq_bias is drawn by layout/gurbq_bias.py and judged by signoff/bias.toml (DRC with no errors,
LVS matched, and the bias start-up as its own row). It is 68.8 by 115.6 µm (7954 µm²). The
multiplier's PMOS mirror and the output base fingers share four rows in a common centroid, the
1:4 NMOS pair has its reference device in the middle with dummies at the ends, the resistor is
four equal res_high_po segments with a dummy segment at each end, and each trim leg sits beside
its switches. Magic extracts about 1.12 pF of wiring. On the drawn bias the start-up at code 10
takes 0.70 µs at tt, 0.80 µs at ss_cold and 0.58 µs at ff_hot (`signoff run signoff/bias.toml` in CI on
commit 1e41d04).

![Drawn bias](gurbq_bias.png)

## Model

model/gurbq_model.sv is a real-number SystemVerilog model of the macro for chip simulations. It
writes the filter as its equations, with the sleep clamps, the bias start delay and BIAS_OK, the
OTAs' gm, output conductance, excess delay and slew limit, and the trim steps. The sequencer's own
RTL (rtl/gurbq_seq.sv) runs beside it, so READY follows the same clock counts as on silicon.
Compile both files together (`iverilog -g2012 -s gurbq_model model/gurbq_model.sv rtl/gurbq_seq.sv`
builds it alone) and connect the pins by name:

```systemverilog
gurbq_model #(
  .GM1(25.5e-6), .GM2(25.5e-6), .C1(6.03e-12), .C2(3.03e-12)   // tt, from the model bench
) filter (
  .VDDA(vdda), .VIN(vin), .VCM(vcm), .VOUT(vout),
  .EN(en), .CLK(clk), .RST_N(rst_n), .TRIM(trim), .READY(ready)
);
```

VDDA, VIN, VCM and VOUT are `real` volts. The model integrates with a fixed step of 0.1 ns (STEP),
so 1 µs of simulation costs 10,000 steps. BIAS_OK stays low while VDDA is below BIAS_LEVEL or
GOOD_RATIO times VCM, or while the code is unknown. Each internal code steps gm by GM_STEP and the
currents by CURRENT_STEP from CODE_REFERENCE, the code at which GM1 to C2 were measured. The model does not carry supply ramps, mismatch or noise.

The parameters of each corner come from the model bench (bench/model.py), which measures the
extracted core and bias in place at that corner and trim code. It then runs the model and compares
its cutoff with the transistors' (`signoff run signoff/gurbq.toml` in CI on commit 1e41d04):

| Corner | Internal code | GM1, GM2 | C1 | C2 | Transistors | Model | Difference |
|---|---|---|---|---|---|---|---|
| tt | 10 | 25.5 µS | 6.03 pF | 3.03 pF | 0.9968 MHz | 0.9921 MHz | −0.47% |
| ss_cold | 16 | 29.6 µS | 6.82 pF | 3.40 pF | 1.017 MHz | 1.013 MHz | −0.42% |
| ff_hot | 4 | 23.4 µS | 5.31 pF | 2.70 pF | 1.046 MHz | 1.041 MHz | −0.51% |

The specification allows ±3%. The model's wake-up time over the trim codes is in
doc/notes/model_records.md (`make model-wakeup`), recorded before the nineteen-code ladder.
