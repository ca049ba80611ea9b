# Cutoff mismatch, attempt 1: beta multiplier ratio 8

The multiplier got eight NMOS fingers on the resistor side in place of four, with res_high_po
150 µm long. Scratch decks outside the repository, 30 fixed seeds at
tt, code 4, schematic.

- σ of the cutoff fell from 4.1% to 3.06%.
- The cutoff of code 4 then moved +1.8% at −40 C and −3.6% at 125 C, against +0.2% and −2.2%
  before.

Not kept: it traded the mismatch for temperature drift, and σ stayed far above the 1.1% that the
row needs (doc/notes/cutoff_mismatch.md).
