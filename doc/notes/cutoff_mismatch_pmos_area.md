# Cutoff mismatch, attempt 2: multiplier PMOS at four times the area

The multiplier's PMOS mirror, the largest source of mismatch (2.72% of σ alone), was built from
four times as many series-parallel units of the w=2 l=4 finger that the outputs use. Scratch decks
outside the repository, 30 fixed seeds at tt, code 4, schematic.

- σ of the cutoff fell to 2.78%.

Not kept: σ stayed far above the 1.1% that the row needs (doc/notes/cutoff_mismatch.md).
