# Nineteen-code trim ladder and the bias start-up

The output mirror of gurbq_bias has a base of eight 1/4 fingers on each output and eighteen legs,
each about 7.4% of the current already on, so each internal code moves the cutoff by about 5%.
The sequencer maps pin code k to internal code 2k + 2 (rtl/gurbq_seq.sv), and gurbq_drv decodes the
five-bit code into the thermometer lines TH0 to TH17. scripts/gen_trim_legs.py writes the legs.

## Legs narrower than the base

The first ladder had 1 µm legs on a base of 2/4 fingers. The ac bench with the code forced, on
the extracted core with the bias as a schematic, read the span of each code over −40 to 125 C and
1.62 to 1.98 V at tt:

| Legs | Code 4 | Code 8 | Code 12 | Code 16 | Code 18 |
|---|---|---|---|---|---|
| 1 µm wide, base 2 µm | 4.1% | 8.5% | 16.3% | 26.5% | 34.4% |
| 2 µm wide, base 2 µm | 7.0% | 4.1% | 5.5% | 11.1% | 15.2% |
| 1 µm below W/L 0.25, else 2 µm | 4.1% | 8.5% | 11.3% | 16.2% | 20.4% |

A 1 µm PMOS has another threshold than a 2 µm one, so the ratio of leg to base current moves with
temperature, even with every leg at least 4 µm long. Every device on the gate line now has the
same width.

## Gate area and start-up

With 2 µm legs the gate area on the gate line at code 10 was about 410 µm², six times that of the
seven legs before, and the start-up bench (schematic bias) gave 1.41 µs at tt and 1.89 µs at
ss_cold on code 16, against the specification's 1 µs. A stronger injector (l = 2 in place of 4)
changed nothing, because the time goes into the multiplier loop's settling, not into the first
pull of the gate line. Since a leg's area goes as the square of its width at a given W/L, the
mirror, base and legs were all moved to 1 µm width: 0.97 µs at ss_cold on the schematic.

The drawn bias then added about 190 fF of wiring on the gate line, and its block bench at code 10
gave 0.99 µs at tt and 1.11 µs at ss_cold. The multiplier now carries twice the base current
(sixteen mirror fingers on each side, the NMOS pair 2.25 µm wide, XR1 four segments of 12 µm),
which doubles the mirror's transconductance for about a quarter more gate area on the line. The block bench on the
drawn bias gives 0.70 µs at tt, 0.80 µs at ss_cold and 0.58 µs at ff_hot
(`signoff run signoff/bias.toml`).

## Temperature balance of the doubled multiplier

Doubling the multiplier with the NMOS pair at 2 µm moved the code of smallest drift up by about two
codes, and ff_hot, which takes code 4, spanned 11.2% with its 125 C, 1.62 V cutoff at 0.924 MHz,
past the 1% margin of cutoff_centring. A scan of the pair's width (1.5 to 3 µm) and the segment
length (11 to 13.15 µm) at tt, with the bias as a schematic, gave:

| Pair width | Segment | Code 10 cutoff | Span at code 10 | Smallest span |
|---|---|---|---|---|
| 1.5 µm | 13.15 µm | 1.223 MHz | 7.4% | 7.4% at code 10 |
| 2 µm | 13.15 µm | 0.973 MHz | 5.9% | 5.0% at code 12 |
| 2.25 µm | 12 µm | 0.996 MHz | 5.2% | 5.2% at code 10 |
| 2.5 µm | 11 µm | 1.023 MHz | 5.3% | 5.3% at code 10 |
| 3 µm | 13.15 µm | 0.743 MHz | 4.4% | 4.4% at code 10 |

We took 2.25 µm and 12 µm, which puts the smallest span on the code that tt takes and keeps the
ss_cold and ff_hot windows inside 0.92 to 1.08 MHz with margin (2.5 µm put ss_cold's top at
1.075 MHz).

## Resistor drawn in segments

XR1 is drawn as four segments with a dummy at each end. Each segment's contact heads add to R, so
the schematic with one resistor gave 5.5% more current than the drawn bias. The schematic now has
the four segments, and its code 10 current agrees with the drawn bias within 0.2%.

## Legs without a valid model at ss

With the kit's HSPICE-compatible evaluation, which the sign-off's simulations use, a 1 µm pfet 5.82
to 6.72 µm long (legs 0 to 2) gets a negative Pclm at ss. The sign-off's simulations skip the
model check and ran with it, and `make crossed`, which keeps the check, stopped at every ss point.
Legs longer than 5.5 µm are now two devices of half the length in series, and the device check of
`make test` loads every geometry in that evaluation. The drawn bias's current at code 10 at ss_cold
moved from 2.28 to 2.31 µA with the fix.
