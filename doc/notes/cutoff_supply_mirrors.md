# Drift window, attempt 3: the supply part

The supply moves the cutoff of one code by 2.4 to 2.8% at tt. A bench of the OTA alone at 27 C, with the
tail current and the output voltage held, gave 25.47, 25.64 and 25.74 µS at 1.62, 1.8 and 1.98 V
with the pair's own gm constant, so 1.1% comes from the OTA's PMOS mirrors. The bias, on a supply
of its own, gave 1.7% more reference current from 1.62 to 1.98 V, with its output ratio constant
to 0.05%, so the rest comes from the multiplier's mirror.

| Change (scratch decks, tt, code 10, multiplier at the base current) | Supply drift at 27 C | At 125 C | Cost |
|---|---|---|---|
| none, extracted core | 2.6% | 3.0% | |
| lvt PMOS cascode, w = 4, l = 1, gate on pg, under the multiplier's output side, extracted core | 2.0% | 2.5% | one device |
| none, schematic core | 2.4% | | |
| OTA mirrors at twice the length and width, schematic core | 2.07% | | cutoff +15% from the slower mirror poles, core redrawn |
| narrow NMOS of the multiplier on the PMOS diode side, wide NMOS as the diode | | | cutoff 1.9 MHz: the loop gain exceeds 1 at the intended point |

The cascode takes the bias's share from 1.7% to 0.4% of reference current, but the OTAs' share
stays, and cascoding their PMOS mirrors leaves no headroom at VOUT = VCM + 200 mV at 1.62 V.

Not kept: neither change brings the supply drift near the 0.5% of the row cutoff_supply, and the
longer mirrors need the core redrawn and move the cutoff's excess delay. The row stays open in
signoff/pending.
