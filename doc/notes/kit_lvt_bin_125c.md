# Input pair without a valid model at 125 C

The first input pair was nfet_01v8_lvt w=4.7 l=4.4 with two fingers. Its model bin (2.35 µm fingers)
stops ngspice at 125 C with "Vsat at current temperature is not positive", at every process corner.
The ac bench did not show it at first, because the trim search runs at 27 C and the corner
temperature is then set with `option temp`, which skips the model's parameter check. The 125 C
cutoffs of that run were computed with a negative saturation velocity.

Fix: the pair is one finger of w=4.7 l=4.4, whose bin is valid from −40 to 125 C. The test suite now
loads every MOSFET geometry of spice/ at −40 and 125 C in tt, ss, ff, sf and fs, and checks that it
still catches the old two-finger pair.

The test suite now loads each geometry with the kit's HSPICE-compatible evaluation
(`set ngbehavior=hsa`), as the sign-off's simulations do. There the two-finger pair loads at 125 C,
so that case stays in as a listed miss, and a 1 µm pfet 6.26 µm long, whose Pclm is negative at ss
in that evaluation, is the case that the check must catch (doc/notes/trim_ladder.md).
