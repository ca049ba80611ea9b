# Supply drift, attempt 3: the multiplier's pair swapped

The narrow NMOS of the multiplier was placed on the PMOS diode side, with the wide NMOS as the
diode, so that the output side's drain voltage follows the diode and not VDDA. Scratch decks, tt,
code 10, multiplier at the base current.

The cutoff came out at 1.9 MHz, because the loop gain exceeds 1 at the intended operating point in
this arrangement.

Not kept: the bias no longer holds its intended point.
