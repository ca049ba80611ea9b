# Drift window of one trim code

The row cutoff_drift_span takes the nominal die of each locked corner on its own code, found at
27 C and 1.8 V, reads its cutoff at −40, 27 and 125 C and 1.62 and 1.98 V (bench/drift.sp), and
holds the span, largest less smallest over the 27 C, 1.8 V cutoff, to 6.5%. The row
cutoff_supply holds the 27 C cutoff at 1.98 V less that at 1.62 V to 0.5%.

## State

`signoff run signoff/gurbq.toml` in CI on commit 1e41d04, core and bias extracted, drift bench:

| Corner | Internal code | Lowest | Highest | Span | 1.98 V less 1.62 V at 27 C |
|---|---|---|---|---|---|
| tt | 10 | −3.5% | +1.3% | 4.8% | 2.9% |
| ss_cold | 16 | −7.2% | +2.9% | 10.1% | 3.0% |
| ff_hot | 4 | −5.3% | +2.5% | 7.9% | 2.8% |

Both rows are open in signoff/pending. The locked cutoff row holds on each corner's nominal die
with 2.6% of margin or more.

A die that takes its own pin code, the row cutoff_trimmed_die, lands within about ±5.2% of the
target because the pin codes are 10.4% apart, and then moves by its own window, which mismatch
widens. In the same run its 30 samples at tt read 0.915 to 1.076 MHz: sample 24 took pin code 4 at
0.962 MHz and its window reached −4.9%, and sample 12 reached 1.076 MHz. The two ends are 17.8%
apart against the 16% between the limits, so no search target holds both, and that row is open
too. A run of the same bench before the three longest legs were split read 0.924 to 1.067 MHz.
The on-chip search chooses among internal codes 5% apart and takes out this quantization.

## Cause

The temperature flattening balances the multiplier's current, which outgrows 1/R with temperature,
against the OTA pair's gm/ID, which falls with temperature. How fast gm/ID falls depends on the
pair's inversion level, and the trim sets that level. At every corner the span has its minimum near
the code that tt takes, and the cutoff rises with temperature on the codes below it and falls on
the codes above it. The kit's process spread puts ss_cold about six codes above tt and ff_hot about
six codes below, each on the steep side of its own curve. Scanning the code with the bias as a
schematic (tt, span over the six points):

| Code | 2 | 4 | 6 | 8 | 10 | 12 | 14 | 16 | 18 |
|---|---|---|---|---|---|---|---|---|---|
| Span | 10.9% | 10.1% | 8.6% | 6.4% | 5.2% | 5.9% | 7.8% | 11.3% | 15.5% |

The supply adds 2.5 to 3% to every span. Of the 2.4% at tt, about 1.1% comes from the bias (the
multiplier's PMOS mirror, whose output side sees VDDA less V(ng), amplified about three times by
the loop), about 1.1% from the OTAs' PMOS mirrors (their output devices see VDDA less VOUT, while
the diodes keep one VSG), and about 0.5% from the input pair's body effect, as VCM follows VDDA/2.
With the supply part removed, the ss_cold and ff_hot windows would sit near 6 to 7%.

## Attempts

Each attempt has its own record:

1. doc/notes/cutoff_drift_legs.md: trim legs of the base's width, and of another width.
2. doc/notes/cutoff_drift_reference.md: the multiplier's inversion level, by the pair width and
   the resistor.
3. doc/notes/cutoff_supply.md: the supply part, by a cascode on the multiplier mirror and by
   longer OTA mirrors.

## Out of reach

The supply part is itself out of reach (doc/notes/cutoff_supply.md), and without it the ss_cold
window would still span about 7% (10.0% less its 3.0% of supply), because the temperature
flattening is centred near the code that tt takes and ss_cold sits six codes above it. The two
attempts on the temperature part moved the flattest code from one corner to the other and never
covered both. Holding 6.5% at every corner needs a reference whose temperature slope does not
depend on the pair's inversion level, which is another bias. The row is marked out of reach in
signoff/gurbq.toml with the three records, and its figure is still printed and listed in
signoff/pending.
