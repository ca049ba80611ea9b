# gurbq: duty-cycled 1 MHz low-pass filter

gurbq is a second-order Butterworth gm-C low-pass filter with a 1 MHz cutoff, an analog hard macro
for SKY130 that sits between a current-sense amplifier and an ADC. It sleeps between conversions
with its integrator nodes clamped at VCM, wakes from EN in under 2 µs, and raises READY once its
output is valid. A 3-bit trim, chosen once for each die at 27 C, removes the process spread of the
cutoff. Over temperature the design holds the cutoff by the inversion levels of its bias and input
pairs, with no second trim.

## Block diagram

```
             VCM ──────────────┬───────────────┐
                            clamp            clamp
  VIN ──►┌───────┐  VX   ┌─────┴─┐             │
         │ OTA1  ├───┬──►│ OTA2  ├──────┬──────┴──► VOUT (to the ADC, 0.5 pF)
  VOUT ─►└───┬───┘   C1  └───┬───┘      C2
             │IB1            │IB2
         ┌───┴───────────────┴───┐     ┌──────────┐   RUN  ┌───────────┐
  TRIM ─►│ constant-gm bias,     ├────►│ drivers  │◄───────┤ sequencer ├──► READY
         │ 7 thermometer legs    │ OK  │ and level├───────►│ (RTL)     │◄── CLK, RST_N
  EN ───►└───────────────────────┘     │ shifters │BIAS_OK └───────────┘◄── EN
                                       └──────────┘
```

The cutoff is gm/(2π√(C1·C2)) and Q is √(C2/C1) with C2 half of C1 (the ADC input counts in
C2), so Q is set by the capacitor ratio and the matching of the two OTAs. The drawn core, both OTAs
and the MIM array, is 142.5 by 101 µm. Beside the bias, a supply-good comparator (gurbq_good)
holds BIAS_OK low while VDDA is below 1.9 VCM.

![Drawn core](gurbq_core.png)

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDDA | supply | | analog supply |
| VSSA | supply | | ground of both domains |
| VCCD | supply | | logic supply |
| VIN | input | VDDA | signal, centred on VCM |
| VOUT | output | VDDA | filtered signal to the ADC's sampling input |
| VCM | input | VDDA | mid-supply reference, held on VX and VOUT in sleep |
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
| VCM | | VDDA/2 | | V |
| VCM source resistance | | 2 | | kΩ |
| VIN source resistance | | 1 | | kΩ |
| Load on VOUT | | 0.5 | | pF |

## Electrical characteristics

The figures come from `signoff run signoff/gurbq.toml` in CI on a clean clone of commit 8ce3dc8. The
core is simulated from its extracted layout and the bias, clamps and drivers from their schematics.
Typ is the tt corner (1.8 V, 27 C). Min and max are taken over tt, ss_cold (ss, 1.62 V, −40 C, res
and cap high) and ff_hot (ff, 1.98 V, 125 C, res and cap low). The cutoff also spans −40, 27 and
125 C and 1.62 and 1.98 V at each corner, with the corner's trim code.

| Parameter | Conditions | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Cutoff (−3 dB) | every supply and temperature, trim at 27 C | 0.932 | 1.052 | 1.067 | MHz |
| Passband gain | 10 kHz | −0.047 | −0.046 | −0.045 | dB |
| Peaking | above the 10 kHz gain | 0.012 | 0.019 | 0.034 | dB |
| THD | 100 mVpp, 100 kHz | −75.5 | −74.8 | −74.2 | dBc |
| Output offset | mismatch, mean ± 3σ, 30 samples at tt | −7.1 | | 6.9 | mV |
| Output noise | 1 kHz to 10 MHz, estimate from .noise | 120 | 143 | 176 | µVrms |
| Wake-up | EN to VOUT within 2 mV, 200 mV above VCM | 1.64 | 1.69 | 1.75 | µs |
| Bias start-up | to within 5% of its final current | 0.50 | 0.74 | 0.90 | µs |
| Phase margin | smaller of the two loops | 64.0 | 64.3 | 64.6 | ° |
| Active current | VDDA and VCCD, tt | | 33.0 | | µA |
| Sleep current | VDDA and VCCD, ff_hot | | | 0.42 | µA |
| Alias rejection | 4 MHz tone below 200 kHz tone, woken by the sequencer | 26.7 | 26.7 | 28.1 | dB |

Mismatch moves the cutoff of a die away from its corner's value, and the trim, which is chosen for
the process corner, does not take it out. At tt the 30-sample run gives a mean of 1.055 MHz and
σ 3.1%, so mean ± 3σ is 0.955 to 1.154 MHz, beyond the 1.08 MHz limit. This row is open, and so is
the cutoff at five crossed process and res/cap corners (doc/notes/trim_range.md).

The curves below come from `make plots` (scripts/datasheet_plots.py), with the same netlists. The
cutoff against temperature is taken at 1.8 V with each process corner's own code. It stays within
1.029 to 1.056 MHz at tt, 0.960 to 1.024 MHz at ss with res and cap high, and 0.945 to 0.991 MHz at
ff with res and cap low.

![Response at the three corners](response.png)

![Cutoff against temperature](cutoff_temperature.png)

## Trim

TRIM selects how many of seven bias legs are on, so each code raises the bias current by about 1.15
and the cutoff by about 1.10. Cutoff at 27 C and 1.8 V on the nominal die of each process corner,
from the trim search of the same run:

| Code | tt | ss, res and cap high | ff, res and cap low |
|---|---|---|---|
| 0 | 0.718 | 0.558 | **0.974** |
| 1 | 0.790 | 0.615 | 1.067 |
| 2 | 0.868 | 0.678 | 1.169 |
| 3 | 0.956 | 0.748 | 1.281 |
| 4 | **1.052** | 0.826 | 1.404 |
| 5 | 1.157 | 0.911 | 1.537 |
| 6 | 1.272 | **1.004** | 1.682 |
| 7 | 1.397 | 1.106 | 1.838 |

Figures are in MHz. The code in bold is the one a search aimed at 1.012 MHz chooses. The target
sits above 1 MHz because the cutoff of a code falls further over temperature and supply than it
rises. Choose the code once for each die at 27 C and hold it on TRIM.

## Wake-up

EN is synchronized to CLK in two stages, and so is BIAS_OK from the bias. The sequencer holds the
clamps two clocks after both are high, then releases them (RUN) and counts 24 clocks before it
raises READY. READY falls at once with EN or with BIAS_OK.

| Event | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| EN to RUN | 0.62 | 0.62 | 0.52 | µs |
| EN to VOUT within 2 mV | 1.69 | 1.75 | 1.64 | µs |
| EN to READY | 3.02 | 3.02 | 2.92 | µs |
| VX against VCM when the clamps open | 5.9 | 6.9 | 5.0 | mV |

![Wake-up at tt](wakeup.png)

READY also holds its promise while the supply moves. gurbq_good compares VDDA with VCM and holds
BIAS_OK low while VDDA is below 1.9 VCM, so on a ramp of VDDA with EN high, or through a dip, the
sequencer starts its count again once the supply is back. On 20 µs and 100 µs ramps and through a
dip of VDDA to 0 V with VCCD held, VOUT stays within 2 mV of its final value while READY is high
(doc/notes/ready_on_supply_events.md). This needs VCM from a reference that does not follow VDDA
down. Without VDDA, BIAS_OK and READY are low. Without VCCD, the macro sleeps with its clamps on.

## Supply current

| Mode | Supply | tt | ff_hot | Unit |
|---|---|---|---|---|
| Sleep | VDDA | 0.0002 | 0.016 | µA |
| Sleep | VCCD | 0.092 | 0.404 | µA |
| Active | VDDA | 30.8 | 34.2 | µA |
| Active | VCCD | 2.2 | 3.7 | µA |

Both modes are measured with CLK running.

## Model

model/gurbq_model.sv is a real-number SystemVerilog model of the macro for chip simulations. It
writes the filter as its equations, with the sleep clamps, the bias start delay and BIAS_OK, the
OTAs' gm, output conductance, excess delay and slew limit, and the trim steps. The sequencer's own
RTL (rtl/gurbq_seq.sv) runs beside it, so READY follows the same clock counts as on silicon.
Compile both files together (`iverilog -g2012 -s gurbq_model model/gurbq_model.sv rtl/gurbq_seq.sv`
builds it alone) and connect the pins by name:

```systemverilog
gurbq_model #(
  .GM1(26.9e-6), .GM2(26.9e-6), .C1(6.03e-12), .C2(3.03e-12)   // tt, from the model bench
) filter (
  .VDDA(vdda), .VIN(vin), .VCM(vcm), .VOUT(vout),
  .EN(en), .CLK(clk), .RST_N(rst_n), .TRIM(trim), .READY(ready)
);
```

VDDA, VIN, VCM and VOUT are `real` volts. The model integrates with a fixed step of 0.1 ns (STEP),
so 1 µs of simulation costs 10,000 steps. BIAS_OK stays low while VDDA is below BIAS_LEVEL or TRIM
is unknown. The model does not carry supply ramps, mismatch or noise.

The parameters of each corner come from the model bench (bench/model.py), which measures the
extracted core in place at that corner and trim code. It then runs the model and compares its
cutoff with the transistors' (`signoff sim signoff/gurbq.toml model`, on the tree of this
datasheet):

| Corner | Code | GM1, GM2 | C1 | C2 | Transistors | Model | Difference |
|---|---|---|---|---|---|---|---|
| tt | 4 | 26.9 µS | 6.03 pF | 3.03 pF | 1.0525 MHz | 1.0475 MHz | −0.48% |
| ss_cold | 6 | 29.4 µS | 6.82 pF | 3.40 pF | 1.0099 MHz | 1.0057 MHz | −0.42% |
| ff_hot | 0 | 22.4 µS | 5.31 pF | 2.70 pF | 1.0028 MHz | 0.9977 MHz | −0.51% |

The specification allows ±3%. The model's wake-up time over all eight trim codes is in
doc/notes/model_records.md (`make model-wakeup`).
