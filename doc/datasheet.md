# gurbq: duty-cycled 1 MHz low-pass filter

gurbq is a second-order Butterworth gm-C low-pass filter with a 1 MHz cutoff, an analog hard macro
for SKY130 that sits between a current-sense amplifier and an ADC. It sleeps between conversions
with its integrator nodes clamped at VCM, wakes from EN in under 2 µs, and raises READY once its
output is valid. A constant-gm bias with nineteen trim codes sets the OTAs' transconductance, and
the 3-bit TRIM pins select every other code. On a CAL edge the macro times its own step response
against CLK and picks the nearest of the nineteen codes, which it keeps over sleep. Over
temperature the design holds the cutoff by the inversion levels of its bias and input pairs, with
no second trim.

## Block diagram

```
                      VCM ──────────────┬───────────────┐
                                      clamp           clamp
         ┌────────┐       ┌───────┐  VX  ┌─┴─────┐             │
  VIN ──►│ select ├──────►│ OTA1  ├──┬──►│ OTA2  ├──────┬──────┴──► VOUT (to the ADC, 0.5 pF)
         └───┬────┘ VOUT ►└───┬───┘  C1  └───┬───┘      C2   │
   test levels, comparator    │IB1           │IB2             │
     (gurbq_search) ◄─────────┼──────────────┼────────────────┘
             │ CMP        ┌───┴──────────────┴───┐     ┌──────────┐   RUN  ┌───────────┐
             │            │ constant-gm bias,    ├────►│ drivers, ├───────►│ sequencer ├──► READY, CODE
             │            │ 18 trim legs         │ OK  │ shifters │BIAS_OK │ (RTL)     │◄── CLK, RST_N
             │     EN ───►└──────────────────────┘     │ decode   │◄───────┤           │◄── EN, TRIM
             │                                         └──────────┘ CODE   │           │◄── CAL, AUTO
             └─────────────────────────────────────────────────────────────►└───────────┘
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
| TRIM[2:0] | input | VCCD | bias trim code, static; hold pin code 4 where CAL is used |
| CAL | input | VCCD | a rising edge while awake runs the trim search |
| AUTO | input | VCCD | 1 uses the searched code, 0 the TRIM code, static |
| READY | output | VCCD | VOUT is valid and the bias is good |
| CODE[4:0] | output | VCCD | internal trim code in use |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 1.62 | 1.8 | 1.98 | V |
| VCCD | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | −40 | 27 | 125 | C |
| CLK frequency | | 10 | | MHz |
| CLK frequency during a search | 9.95 | 10 | 10.05 | MHz |
| VCM | 0.45 VDDA | VDDA/2 | VDDA/1.8 | V |
| VCM source resistance | | 2 | | kΩ |
| VIN source resistance | | 1 | | kΩ |
| Load on VOUT | | 0.5 | | pF |

Over 1.62 to 1.98 V the VCM range is 0.73 to 0.90 V at the low supply and 0.89 to 1.10 V at the
high one, so a fixed 0.9 V reference lies inside it at every supply. The OTAs hold VOUT at
VCM + 200 mV down to VDDA = VCM + 0.57 V at ss and −40 C and VCM + 0.70 V at ff and 125 C, so a
fixed 0.9 V keeps 130 mV and 21 mV of supply in hand at the two corners for the wake-up
(doc/notes/vcm_range.md). With VIN 200 mV above a fixed 0.9 V at ss or fs, 125 C and 1.62 V, the
cutoff falls below 0.92 MHz.
The supply-good comparator holds BIAS_OK low below VDDA = 1.75 VCM, 1.575 V for a fixed 0.9 V.
A VCM taken from a divider of VDDA moves with the comparator's tap, so the level trip never fires.
BIAS_OK then rests on the bias's own detector and on the fall detector, which catches fast dips
only, and on a slow sag READY stays high while the OTAs run out of headroom. READY keeps its
promise through slow supply events only with VCM from a reference that does not follow VDDA.

The cutoff and gain rows hold with VIN at VCM. The cutoff moves with VIN's DC level, and at 1.62 V
neither end of ±200 mV holds the cutoff row. With VIN 200 mV below VCM at ss and −40 C it is
1.236 MHz (design review C9), and with VIN 200 mV above VCM at ss and 125 C it falls below
0.92 MHz.

## Electrical characteristics

The figures come from `signoff run signoff/gurbq.toml` in CI on a clean clone of commit db43d17,
which gave every figure of the earlier run of 7a728aa to the digits shown, and added the supply
rejection. The
core and the bias are simulated from their extracted layouts, and the clamps, drivers,
supply-good comparator and search block from their schematics. Typ is the tt corner (1.8 V, 27 C). Min and max are
taken over tt, ss_cold (ss, 1.62 V, −40 C, res and cap high) and ff_hot (ff, 1.98 V, 125 C, res and
cap low). The cutoff also spans −40, 27 and 125 C and 1.62 and 1.98 V at each corner, with the
corner's trim code.

| Parameter | Conditions | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Cutoff (−3 dB) | every supply and temperature, trim at 27 C, VIN at VCM | 0.946 | 0.997 | 1.049 | MHz |
| Passband gain | 10 kHz, VIN at VCM | −0.048 | −0.045 | −0.045 | dB |
| Peaking | above the 10 kHz gain, VIN at VCM | 0.014 | 0.020 | 0.035 | dB |
| THD | 100 mVpp, 100 kHz | −76.3 | −74.2 | −74.2 | dBc |
| Output offset | mismatch, mean ± 3σ, 30 samples at tt | −12.9 | | 11.6 | mV |
| Output noise | 1 kHz to 10 MHz, estimate from .noise | 120 | 143 | 176 | µVrms |
| Wake-up | EN to VOUT within 2 mV, 200 mV above VCM | 1.69 | 1.76 | 1.86 | µs |
| Bias start-up | to within 5% of its final current | 0.51 | 0.68 | 0.84 | µs |
| Phase margin | smaller of the two loops | 64.0 | 64.4 | 64.6 | ° |
| Active current | VDDA and VCCD, tt | | 38.5 | | µA |
| Active current | VDDA and VCCD, largest over the corners and crossings (ff_hot) | | | 51.2 | µA |
| Sleep current | VDDA and VCCD, ff_hot | | | 0.51 | µA |
| Supply rejection | VDDA to VOUT, input at VCM, 10 kHz | 65.6 | 72.3 | 82.2 | dB |
| Supply rejection | 1 MHz | 39.0 | 40.2 | 41.7 | dB |
| Supply rejection | least from 1 kHz to 20 MHz, near 1.4 to 1.5 MHz | 38.0 | 39.5 | 41.1 | dB |
| Alias rejection | 4 MHz tone below 200 kHz tone, woken by the sequencer | 27.1 | 28.0 | 28.0 | dB |

The supply rejection comes from the psrr bench, with VIN and VCM from references of their own and
the ripple on VDDA alone (row psrr, at least 30 dB at every frequency up to 20 MHz). It is least
just above the cutoff, so a converter's ripple near 1 MHz on VDDA reaches VOUT at least 39 dB down.
At the fourteen crossings and with VIN 200 mV either side of VCM the least value is 37.8 dB
(doc/notes/psrr.md, outside CI).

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
| 1 |  | 0.633 | 0.479 | 0.880 |
| 2 | 0 | 0.667 | 0.506 | 0.925 |
| 3 |  | 0.703 | 0.534 | 0.972 |
| 4 | 1 | 0.740 | 0.562 | **1.021** |
| 5 |  | 0.778 | 0.593 | 1.072 |
| 6 | 2 | 0.819 | 0.625 | 1.125 |
| 7 |  | 0.861 | 0.658 | 1.179 |
| 8 | 3 | 0.905 | 0.692 | 1.236 |
| 9 |  | 0.950 | 0.728 | 1.295 |
| 10 | 4 | **0.997** | 0.766 | 1.356 |
| 11 |  | 1.046 | 0.804 | 1.419 |
| 12 | 5 | 1.096 | 0.845 | 1.484 |
| 13 |  | 1.148 | 0.886 | 1.551 |
| 14 | 6 | 1.202 | 0.929 | 1.620 |
| 15 |  | 1.258 | 0.974 | 1.690 |
| 16 | 7 | 1.315 | **1.019** | 1.763 |
| 17 |  | 1.374 | 1.067 | 1.837 |
| 18 |  | 1.434 | 1.115 | 1.914 |

The code in bold is the one that the corner's search, aimed at 1.012 MHz, chooses. Every step
between neighbouring codes lies between 4.2% and 5.6% (row trim_step, 3.5 to 6.5%).

The code is chosen at 27 C and 1.8 V, and the specification's cutoff row holds each process
corner's nominal die on its corner's code. The table below gives that die's window over −40 to
125 C and 1.62 to 1.98 V, relative to its own cutoff at 27 C and 1.8 V (drift bench):

| Corner | Code | Lowest | Highest | Span | 1.98 V less 1.62 V at 27 C |
|---|---|---|---|---|---|
| tt | 10 | −3.5% | +1.3% | 4.8% | 2.8% |
| ss_cold | 16 | −7.2% | +2.9% | 10.0% | 3.0% |
| ff_hot | 4 | −5.3% | +2.5% | 7.8% | 2.8% |

The span is met at tt only against the 6.5% that we aim for, and the supply share is far from
0.5% (doc/notes/cutoff_drift_span.md). Mismatch moves a die away from its corner's cutoff. With the
corner's code at tt, the 30-sample run gives mean ± 3σ of 0.922 to 1.078 MHz, inside the limits
with little to spare. A die that takes its own pin code at 27 C and 1.8 V, by the same search,
lands within about ±5.2% of the target, because the pin codes are 10.4% apart, and then moves by
its own window. In the trimmed bench's 30 samples at tt the readings ran from 0.915 MHz (sample 24
on pin code 4, at −40 C and 1.62 V) to 1.067 MHz (CI on commit 7a728aa), so one die in 30 left the
limits. A die trimmed on its pins should therefore take its code at 27 C and 1.8 V and hold it on
TRIM. The on-chip search below chooses among the internal codes, 5% apart, and holds the same 30
dies within the limits.

## Trim search

A rising edge on CAL while the macro is awake makes it time its own filter against CLK and keep
the internal code whose cutoff lies nearest 1.012 MHz in log, the target that centres the drift
windows. READY falls within three clocks of the CAL edge and rises again once the filter has
settled back on VIN. With AUTO high the macro then runs on the searched code, and it keeps the code
over sleep for as long as VCCD stays up and RST_N stays high. With AUTO low, or before any search
has completed, it runs on the TRIM code. CODE[4:0] shows the internal code in use at every moment,
the trial code during a search.

The first trial switches the bias from the code in use to internal code 16 in one step. From TRIM 0
at ss, −40 C and 1.62 V this step pulls BIAS_OK low, so the search stops at its first trial and the
macro goes on with internal code 2 and READY high. The search figures below start from TRIM pin
code 4, which a design that uses CAL should hold.

Each step of the successive approximation feeds OTA1's gate a test level from a divider of VDDA in
place of VIN. The filter settles on V_LOW = VDDA (1/2 − 1/60), the comparator is auto-zeroed on
the settled output, and the input steps to V_HIGH = VDDA (1/2 + 1/60), 60 mV above at 1.8 V. Three
clocks after the step the sequencer samples the comparator, which has compared the rise of VOUT
with 0.641 of the step, taken from a tap of the same divider. A filter that has risen further is
faster than the boundary, and the trial bit is cleared. The OTAs' offsets and the absolute step
cancel. Outside a search VIN reaches OTA1's gate through a transmission gate that carries only
gate current, and the divider and comparator are powered down.

| Phase of one trial | Clocks |
|---|---|
| Settle on V_LOW with the new trial code, comparator in auto-zero | 30 on the first trial, 20 after |
| Release the first, then the second comparator stage | 1 + 1 |
| Step to V_HIGH, sample at the third edge | 3 |
| Decision | 1 |

Trial codes above 18 are decided without a step, so a search takes five trials or fewer. After the
last trial the sequencer writes the code and its valid bit, holds the clamps for two clocks and
counts the same 24 clocks as after a wake before READY rises. With CLK at 10 MHz, CAL to READY
takes at most 16.9 µs.

The search's timing rests on CLK. The comparator is sampled three periods after the step, so the
boundary between two codes moves in cutoff one for one with the CLK frequency. With CLK at 9.8 and
10.2 MHz the tt die kept codes 10 (1.001 MHz) and 11 (1.050 MHz), against code 10 at 10 MHz
(`make search-clock`, doc/notes/search_clock.md). CLK must therefore stay within ±0.5% of 10 MHz
while a search runs, which keeps its share of the search's error within that of the step response.

| Event during operation | Behaviour |
|---|---|
| CAL while asleep | ignored |
| CAL held high through a wake | no search until CAL has been seen low and rises again |
| CAL before the clamps open | the search starts as the clamps open |
| Second CAL during a search | ignored |
| EN falls during a search | the search stops, the old code and valid bit stay, the macro sleeps |
| BIAS_OK falls during a search | the search stops with the old code, and the macro wakes again as after EN |
| RST_N during a search | code and valid bit cleared, TRIM code in use |
| AUTO changes while awake | CODE follows at once. A large upward step can pull BIAS_OK low at ss and −40 C, and READY then falls and rises again as after EN. |

The logic bench runs each of these cases on the model with the sequencer's RTL
(`bash bench/logic/run.sh`). Figures of the nominal die at each corner follow, from the searched,
searched_die and searched_window benches (`signoff run signoff/gurbq.toml` in CI on commit 7a728aa, core
and bias extracted, the other blocks as schematics):

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Code kept, search at the corner | 10 | 16 | 4 | |
| Cutoff on it, VIN 200 mV above VCM | 1.001 | 1.022 | 1.053 | MHz |
| CAL to READY | 16.83 | 11.63 | 16.83 | µs |
| READY after VOUT is within 2 mV | 1.25 | 1.25 | 1.33 | µs |
| Code kept, search at 27 C and 1.8 V | 10 | 16 | 4 | |
| Its cutoff over −40 to 125 C and 1.62 to 1.98 V | 0.962 to 1.010 | 0.946 to 1.049 | 0.966 to 1.046 | MHz |
| Cutoff at 125 C, search at −40 C (stretch) | 1.022 | 0.970 | 1.078 | MHz |
| Comparator trip against V_THR − V_LOW | +0.029 | −0.004 | +0.102 | mV |

The search takes fewer trials at ss_cold, where the first trial keeps code 16 and codes 24 and 20
are decided without a step.

The searched bench runs the whole transient with the sequencer and then repeats its decisions with
the search pins driven from sources. The two codes are equal at every corner (row
search_agreement). The searched_die bench repeats the decisions alone on 30 mismatched dies at tt,
27 C and 1.8 V (row cutoff_searched_spread).

![Searched cutoff of 30 mismatched dies](searched_cutoff.png)

The 30 dies kept codes 9 to 11 and read 1.001 to 1.051 MHz, a mean of 1.020 MHz with σ of
0.0125 MHz, so mean ± 3σ spans 0.982 to 1.057 MHz against the 0.94 to 1.06 MHz of the row. On the
corner's code without a search the same seeds give 0.922 to 1.078 MHz (row cutoff_mismatch). The
histogram comes from scripts/search_histogram.py on the run folders of the same CI run.

A searched die then drifts with temperature and supply within the window of its code. At 1.62 V
the searched code of the ss_cold die falls by 5.6% from 27 to 125 C, about 0.06% per degree, the
steepest of the three corners, and every code moves by about 3% from 1.62 to 1.98 V. A die lands
within about ±2.5% of 1.012 MHz, which leaves about 5% to the low limit once the supply has taken
its share. Firmware should therefore run CAL again once the temperature has moved by more than
about 50 C since the last search, which keeps some margin for the wider window of a mismatched
die, and after a change of supply. A search at the temperature of use holds the cutoff within the
first table's figures. Searched at 27 C and 1.8 V and read over −40 to 125 C and 1.62 to 1.98 V,
30 mismatched dies at tt stayed within 0.962 to 1.065 MHz, where the same dies on their own pin
codes reached down to 0.915 MHz (`make search-window` on the tree of commit 7a728aa,
doc/notes/search_window.md). Over the fifteen pairs of transistor and res/cap corners of
`make crossed`, three leave the limits on their pin codes, and every pair holds 0.924 to 1.072 MHz
on the code that the search keeps at 27 C (`make crossed-searched` on the same tree,
doc/notes/trim_range.md).

The divider draws 10 µA and the comparator's auto-zeroed inverters up to 270 µA (ff_hot) while a
search runs, about 140 µA at tt, and both draw leakage only otherwise (search bench).

## Wake-up

EN releases a two-stage synchronizer of BIAS_OK from the bias, so the sequencer sees the macro
awake two clocks after both are high. It then holds the clamps for two more clocks, releases them
(RUN) and counts 24 clocks before it raises READY. READY falls at once with EN or with BIAS_OK.

| Event | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| EN to RUN | 0.62 | 0.72 | 0.62 | µs |
| EN to VOUT within 2 mV | 1.76 | 1.86 | 1.69 | µs |
| EN to READY | 3.02 | 3.12 | 3.02 | µs |
| VX against VCM when the clamps open | 5.9 | 16.3 | 5.6 | mV |

The wakeup bench runs the sequencer's RTL through d_cosim since commit 7a728aa (figures above from
its CI run). With the standard-cell netlist at 1e41d04 VX stood 10.1 mV from VCM at ss_cold, and the
times were the same.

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
On a 20 µs ramp of VDDA with EN high, READY rises 0.73 to 1.03 µs after VDDA has reached 98% and
the bias is good (row ready_after_supply). On a slower ramp READY can rise before VDDA reaches 98%,
once the level trip and the bias are good.

## Supply current

| Mode | tt | ss_cold | ff_hot | Largest, corners and crossings | Unit |
|---|---|---|---|---|---|
| Sleep, VDDA and VCCD | 0.096 | 0.058 | 0.508 | 0.508 (ff_hot) | µA |
| Active, VDDA and VCCD | 38.5 | 32.4 | 51.2 | 51.2 (ff_hot) | µA |
| Active, the sequencer's VCCD | 2.6 | 2.2 | 4.5 | 4.8 (sf, 1.98 V, −40 C) | µA |

Both modes are measured with CLK running. The macro runs with the sequencer's RTL, and the
sequencer's own VCCD current comes from its standard-cell netlist, run alone through the same
states, whose clock reaches the search's registers only while a search starts or runs. The figures
come from the supply bench on commit 0e39f11 at the three locked corners and at the fourteen
crossings of `make crossings` (core and bias extracted, doc/notes/crossings.md). The
specification's 40 µA holds at tt, where it is stated. The active current rises with temperature,
supply and the trim code. It is largest at ff_hot, 51.2 µA, and the highest crossing is fs, 125 C,
1.62 V with res and cap high, 48.0 µA on internal code 16.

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
  .EN(en), .CLK(clk), .RST_N(rst_n), .TRIM(trim), .CAL(cal), .AUTO(auto),
  .READY(ready), .CODE(code)
);
```

VDDA, VIN, VCM and VOUT are `real` volts. The model integrates with a fixed step of 0.1 ns (STEP),
so 1 µs of simulation costs 10,000 steps. BIAS_OK stays low while VDDA is below BIAS_LEVEL or
GOOD_RATIO times VCM, or while the code is unknown. Each internal code steps gm by GM_STEP and the
currents by CURRENT_STEP from CODE_REFERENCE, the code at which GM1 to C2 were measured. The model
runs the trim search as the macro does: its select feeds the OTA1 equation V_LOW and V_HIGH, and
its comparator holds VOUT when the second stage leaves auto-zero and compares the rise with
THRESHOLD_FRACTION (0.641, the divider's tap) of the step, with an optional COMPARE_DELAY. The
sequencer's RTL then picks the code from the model's own response, so a chip simulation sees the
search's time and the code that it keeps. The model does not carry supply ramps, mismatch, noise
or the bias's dip on a large upward code step, so it does not show a search that stops on that
step.

The parameters of each corner come from the model bench (bench/model.py), which measures the
extracted core and bias in place at that corner and trim code, and the ladder's steps from the same
measurement at internal codes 0 and 18. It then runs the model, its search and its wake-up, and
compares each with the transistors' (`signoff run signoff/gurbq.toml` in CI on commit 7a728aa):

| Corner | Internal code | GM1 | C1 | C2 | GM_STEP | CURRENT_STEP | Transistors | Model | Difference |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10 | 25.5 µS | 6.03 pF | 3.03 pF | 1.0491 | 1.0728 | 0.9971 MHz | 0.9926 MHz | −0.45% |
| ss_cold | 16 | 29.6 µS | 6.82 pF | 3.41 pF | 1.0550 | 1.0736 | 1.0187 MHz | 1.0154 MHz | −0.33% |
| ff_hot | 4 | 23.4 µS | 5.31 pF | 2.70 pF | 1.0411 | 1.0641 | 1.0464 MHz | 1.0412 MHz | −0.50% |

| Corner | Code of the model's search | Cutoff on it, transistors and model | Search time | Wake-up, transistors and model |
|---|---|---|---|---|
| tt | 10 | 0.9971 and 0.9926 MHz (−0.45%) | 16.86 µs | 1.757 and 1.751 µs (−0.37%) |
| ss_cold | 15 | 0.9678 and 0.9597 MHz (−0.84%) | 16.89 µs | 1.857 and 1.869 µs (+0.62%) |
| ff_hot | 3 | 1.0003 and 0.9975 MHz (−0.28%) | 16.90 µs | 1.692 and 1.670 µs (−1.33%) |

The specification allows ±3% on the cutoff, and rows model_searched_agreement and
model_wakeup_agreement hold the cutoff on the model's searched code within ±3% and its wake-up
within ±5%. At ss_cold and ff_hot the model keeps the code below the transistors' 16 and 4, so a
chip simulation there sees a cutoff about 5% lower after a search than the macro would have
(doc/notes/model_records.md). The model's wake-up time over the trim codes is in
doc/notes/model_records.md (`make model-wakeup`).
