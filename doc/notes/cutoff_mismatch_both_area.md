# Cutoff mismatch, attempt 3: multiplier PMOS and NMOS at four times the area

As attempt 2, with the multiplier's NMOS also at four times the area (w=2 l=14). 30 fixed seeds at
tt, code 4, schematic.

- σ of the cutoff fell to 2.73%, and that of the bias alone to 1.69%.
- The bias start-up took 1.71 µs at tt and 1.84 µs at ss_cold against the specification's 1 µs
  (`signoff sim signoff/gurbq.toml startup`, schematic).

Not kept: the start-up row failed, and σ stayed above the 1.1% that the row needs. A reference
whose loop amplifies its mismatch less, with a faster start-up, is needed
(doc/notes/cutoff_mismatch.md).
