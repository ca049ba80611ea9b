# Cutoff spread from mismatch, with the trim code of the process corner

The trim code is chosen once at 27 C and 1.8 V for each process corner, so device mismatch moves the
cutoff of each die away from that corner's value, and the trim can't take it out.

## What was run

- `signoff sim signoff/gurbq.toml ac --corner tt --samples 30` (schematic, 30 fixed seeds). With the
  search on the die itself, each sample took its own code (2 to 4) and the cutoff stayed within
  0.956 to 1.046 MHz (σ 2.9%), which is a per-die trim that the specification doesn't allow. The ac
  bench then searched on a second macro, a nominal die of the same corner with the kit's mismatch
  switch off inside it. The ac_mismatch bench now turns the switch off on its own die for the
  search and back on for the cutoff, which gives the same codes. Every sample then runs code 4, and the cutoff spreads from 0.965 to
  1.152 MHz, mean 1.040 MHz, σ 4.1%; mean ± 3σ is 0.911 to 1.169 MHz, against 0.92 to 1.08 MHz.
- The same with `--corner ss_cold`: code 6, σ 5.3%, mean ± 3σ 0.837 to 1.154 MHz.
- `signoff run signoff/gurbq.toml` with the core drawn and extracted, the bias resistor moved and
  the weaker start-up injector, 30 fixed seeds at tt, code 4: 1.002 to 1.126 MHz, mean 1.059 MHz,
  σ 3.2%, mean ± 3σ 0.958 to 1.160 MHz.
- Scratch decks outside the repository, copied from the runs above, with the kit's mismatch switch
  set to 0 inside every block but one (or every device group but one), 30 seeds, code 4, 27 C, 1.8 V,
  tt. σ of the cutoff from each part alone:

| Part | σ |
|---|---|
| bias, all | 3.31% |
| multiplier PMOS mirror | 2.72% |
| multiplier NMOS pair | 1.33% |
| output base and trim legs | 0.48% |
| res_high_po | 0.34% |
| OTAs, all | 1.58% |
| OTA tail mirror | 1.10% |
| OTA PMOS loads and mirrors | 1.01% |
| OTA NMOS output mirror | 0.58% |
| input pairs | 0.02% |
| capacitors | 0.01% |
| drivers and clamps | 0.00% |

## Cause

The beta multiplier runs near strong inversion for the temperature flattening, so its loop has
little gain. At tt the operating point reads V_R = 144 mV, 1/gm of the single device 101 kΩ, 1/gm of
the four-finger side 52 kΩ and R 80 kΩ. A ratio error ε of the PMOS mirror changes the current by
101/(80 + 52 − 101) = 3.3 ε, and a threshold difference ΔV of the NMOS pair changes it by
ΔV/55 mV. The multiplier PMOS runs at gm/ID 10.7 at tt and 14.3 at ss_cold, where the gate line sits
at 0.40 V and leaves no headroom for a stronger inversion. The OTA's gm follows the current to the
power 0.65, and both OTAs share the reference, so its mismatch is not averaged.

## Attempts

Each attempt has a record of its own:

1. doc/notes/cutoff_mismatch_ratio8.md: beta multiplier ratio 8, σ 3.06%.
2. doc/notes/cutoff_mismatch_pmos_area.md: multiplier PMOS at four times the area, σ 2.78%.
3. doc/notes/cutoff_mismatch_both_area.md: PMOS and NMOS at four times the area, σ 2.73%, start-up
   1.71 µs.

## State

To hold mean ± 3σ within ±8% around 1.045 MHz, σ must stay near 1.1%: about 0.6% from the reference
and 0.9% from the OTAs. At the same start-up time the multiplier can't have the area that this
needs, and larger OTA mirrors lengthen the excess delay (ota_excess_delay.md). A reference whose
loop amplifies its mismatch less, with a faster start-up, is needed. The row cutoff_mismatch of
signoff/gurbq.toml measures this case and stands in signoff/pending.

## Met with the doubled multiplier

To keep the bias start-up within 1 µs with eighteen trim legs on its gate line, the multiplier now
carries twice the base current, with sixteen 1/4 fingers on each side of its PMOS mirror and the
NMOS pair 2.25 µm wide (doc/notes/trim_ladder.md). That doubles the mirror's gate area and more
than doubles the pair's, and at the same start-up time the row is now met:
`signoff run signoff/gurbq.toml` in CI on commit 1e41d04, core and bias extracted, 30 fixed seeds
at tt, internal code 10, mean ± 3σ 0.922 to 1.078 MHz, with 0.2% to spare at either end. The row
keeps its three records, and the pending row is gone.
