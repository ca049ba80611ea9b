# VCM range and the supply-good trip

VCM may lie anywhere from 0.45 VDDA to VDDA/1.8. Over the operating supply of 1.62 to 1.98 V that
is 0.73 to 1.10 V, and a fixed 0.9 V reference, which is 0.455 VDDA at 1.98 V and 0.556 VDDA at
1.62 V, stays inside it at every supply. A VCM taken from a divider of VDDA is inside it too, as
long as its ratio lies between the same two fractions.

gurbq_good (spice/gurbq_good.spice) now trips at VDDA = 1.75 VCM instead of 1.9 VCM, and a second
comparator drops BIAS_OK on a fast fall of VDDA whatever VCM does.

## Headroom of the OTAs

The OTAs must hold VOUT at VCM + 200 mV. We swept VDDA down from 1.98 V with the macro held awake
(RUN forced high, VIN at VCM + 200 mV, VCM fixed) and read the supply at which VOUT has moved
2 mV from its value at 1.98 V. The deck was a scratch deck on bench/awake.inc, not kept, run with
`signoff sim` at each corner's models, with the extracted core and the bias, clamps and drivers as
schematics, at the datasheet's codes of each corner:

| VCM | ss, −40 C, code 6 | tt, 27 C, code 4 | ff, 125 C, code 0 |
|---|---|---|---|
| 0.80 V | 1.367 V | 1.387 V | 1.483 V |
| 0.90 V | 1.489 V | 1.509 V | 1.599 V |
| 0.99 V | 1.577 V | 1.602 V | 1.690 V |
| 1.10 V | 1.680 V | 1.710 V | 1.791 V |

The limit follows VCM with a near-constant offset, VCM + 0.57 V at ss and −40 C and VCM + 0.70 V
at ff and 125 C, so ff and 125 C is the worst corner, not ss and −40 C. With a fixed 0.9 V at
1.62 V, VOUT lies 0.28 mV from its 1.98 V value at ss and −40 C and 1.64 mV at ff and 125 C. The
OTAs therefore hold a fixed 0.9 V down to 1.62 V, with 130 mV of supply to spare at ss and −40 C
and only 21 mV at ff and 125 C. At the top of the range, VCM = 1.10 V at 1.98 V, the 2 mV point at
ff and 125 C is 1.791 V. At 0.45 VDDA the output swings furthest below mid-supply, and the wake-up
bench below settles there at every corner.

## Trip point

A fixed 0.9 V at 1.62 V is VDDA = 1.8 VCM, so the old trip at 1.9 VCM held READY low below
1.71 V. The static trip has to sit below 1.8 VCM by the comparator's offset, and it cannot sit much
lower, because READY must not rise on a ramp before VDDA is near its final value
(ready_after_supply). We chose 1.75 VCM, which trips at 1.575 V with VCM at 0.9 V. 300 mismatch
samples of gurbq_good alone at tt (a scratch deck, `signoff sim --samples 300 --schematic`) put
the trip at 1.540 to 1.610 V, σ 12.8 mV, so the worst die still wakes at 1.62 V and the mean sits
3.3σ below it.

The ratio alone no longer closes the dips. On a dip of VDDA in 1 µs, VOUT follows the falling
supply by about 10 mV/V before the filter loop catches up (ready_dip at ff_hot), so READY has to
fall within about 150 mV of the start of the fall. With the trip at 1.75 VCM, a supply at 2 VCM
has to fall by an eighth before the tap crosses VCM. A second divider, 3% lower and filtered to
about 1 µs by a 1.5 pF MIM, gives a held copy of the tap, and a second comparator drops BIAS_OK
when the live tap falls below it. A slow change moves both taps together and does not trip it.
The held divider is switched at its top, so in sleep the held tap rests at ground and on waking it
rises from below and cannot hold BIAS_OK low. Both comparators have the 1.5 µA tail of the
original one.

## VCM derived from VDDA

With VCM from a divider of VDDA, the tap and VCM move together and the level comparator never
trips, whatever VDDA does. BIAS_OK then rests on the bias's own detector, which stays high down to
0.5 to 0.75 V of VDDA, and on the fall comparator, which catches fast dips only. A slow sag of
VDDA keeps READY high while the OTAs run out of headroom, from VDDA = 1.4 V at ff and 125 C with
VCM = VDDA/2. VOUT follows VCM down in that case anyway, so the settled value READY promises moves
with the supply. READY keeps its promise on slow supply events only with VCM from a reference that
does not follow VDDA.

## Results

bench/vcm_low.sp and bench/vcm_high.sp wake the macro through the sequencer's RTL (d_cosim) with
VCM at each end of the range, VIN 200 mV above VCM and VCM through 2 kΩ, and print t_valid_us, the
later of READY rising and VOUT entering 2 mV of its final value, after EN (bench/measure/valid.inc),
and ready_margin_us, READY less the settling time. Each end is a deck of its own: with both ends
as two transients of one deck, the second settled about 1.8 µs later than the first at either end,
and READY rose before VOUT settled. `signoff sim signoff/gurbq.toml vcm_low vcm_high --samples 0`,
core and bias extracted, clamps, drivers and supply-good comparator as schematics:

| Corner | VCM, low end | t_valid_us | Settling | VCM, high end | t_valid_us | Settling |
|---|---|---|---|---|---|---|
| tt | 0.810 V | 3.03 | 1.76 µs | 1.000 V | 3.03 | 1.76 µs |
| ss_cold | 0.729 V | 3.13 | 1.87 µs | 0.900 V | 3.13 | 1.83 µs |
| ff_hot | 0.891 V | 3.03 | 1.69 µs | 1.100 V | 3.03 | 1.68 µs |

READY sets the figure at every end and rises at least 1.25 µs after VOUT has settled. The rows
that rest on gurbq_good, from `signoff run signoff/gurbq.toml` on commit 8401e58 with the same
comparator:

| Row | tt | ss_cold | ff_hot | Before (trip at 1.9 VCM) |
|---|---|---|---|---|
| ready_hold_dip | 0.79 mV | 0.81 mV | 1.20 mV | 1.07, 1.11, 1.44 mV |
| ready_hold_ramp20 | 0.004 mV | 0.009 mV | 0.017 mV | 0.004, 0.009, 0.012 mV |
| ready_hold_ramp100 | 0.36 mV | 0.32 mV | 0.77 mV | 0.019, 0.013, 0.039 mV |
| ready_after_supply | 0.83 µs | 1.03 µs | 0.73 µs | 2.33, 2.43, 2.23 µs |
| sleep_current | | | 0.43 µA | 0.42 µA |
| active_current | 38.0 µA | | | 33.0 µA |

READY now rises earlier on a supply ramp, and VOUT moves more after it, but both rows keep their
margins. The dips improve at every corner because the fall comparator, not the level trip, now
drops READY. The second comparator adds about 0.5 µA to the active current at tt. Most of the rise
of the active current comes from the bias, whose multiplier now carries twice the base current
(doc/notes/trim_ladder.md).
