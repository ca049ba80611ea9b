# Supply drift of one trim code

The row cutoff_supply holds the 27 C cutoff of the corner's code at 1.98 V less that at 1.62 V to
0.5% of its 1.8 V cutoff (bench/drift.sp). CI on 7a728aa read 2.8% at tt, 3.0% at ss_cold and 2.8%
at ff_hot.

## Cause

The supply moves the cutoff of one code by 2.4 to 2.8% at tt. A bench of the OTA alone at 27 C,
with the tail current and the output voltage held, gave 25.47, 25.64 and 25.74 µS at 1.62, 1.8 and
1.98 V with the pair's own gm constant, so 1.1% comes from the OTA's PMOS mirrors, whose output
devices see VDDA less VOUT while the diodes keep one VSG. The bias, on a supply of its own, gave
1.7% more reference current from 1.62 to 1.98 V, with its output ratio constant to 0.05%, so about
1.1% of the cutoff comes from the multiplier's mirror, which the loop amplifies. The input pair's
body effect adds about 0.5%, because VCM follows VDDA/2 in the bench.

## Attempts

Each attempt has its own record, from scratch decks at tt on code 10:

1. doc/notes/cutoff_supply_cascode.md: an lvt PMOS cascode under the multiplier's output side,
   2.6% to 2.0%.
2. doc/notes/cutoff_supply_ota_mirrors.md: OTA mirrors at twice the length and width, 2.4% to
   2.07%, with the cutoff 15% higher.
3. doc/notes/cutoff_supply_swapped_pair.md: the multiplier's NMOS pair swapped, which left the
   bias at another operating point.

## Out of reach

The OTAs' mirrors alone take 1.1%, twice the row's 0.5%. A cascode on them needs at least one more
saturation voltage, about 100 mV, at their outputs, and at 1.62 V with VOUT 200 mV above a 0.9 V VCM
the OTAs keep 21 mV of supply at ff and 125 C (doc/notes/vcm_range.md), so the mirrors can't be
cascoded. Even with the bias's share
removed by its cascode and VCM held fixed, the mirrors' share stays above the limit. The row is
marked out of reach in signoff/gurbq.toml with the three records, and its figure is still printed
and listed in signoff/pending.
