# Drift window, attempt 2: the multiplier's inversion level

The code of smallest drift follows the multiplier's inversion level, so we scanned the width of
the NMOS pair (1.5 to 3 µm, length 7 µm) and the resistor segment (11 to 13.15 µm) with the
multiplier at twice the base current, and the pair's length (5 and 10 µm) with the multiplier at
the base current. Extracted core, bias as a schematic, span over −40 to 125 C and 1.62 to
1.98 V on the code that each corner's search takes.

| Pair | Segment | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 2 µm, drawn bias | 13.15 µm | 5.9% | 7.5% | 11.2% (0.924 MHz at 125 C, 1.62 V) |
| 2.25 µm | 12 µm | 5.2% | 9.2% | 9.5% |
| 2.5 µm | 11 µm | 5.3% | 10.7% (1.075 MHz at −40 C, 1.98 V) | 7.9% |
| 1 µm, multiplier at the base current | 29 µm | 4.4% | 9.5% | 8.7% |

A longer pair moves the whole ladder instead. At 5 µm the cutoff of code 10 fell 22% and its supply
drift stayed at 2.2%, and at 10 µm the cutoff of code 10 at 125 C fell 9% from 1.8 to 1.62 V,
which points to the multiplier leaving saturation there. This was not traced further.

Kept: 2.25 µm and 12 µm, the only point that holds both ss_cold and ff_hot inside the cutoff limits
with 1% to spare. The windows at ss_cold and ff_hot stay above 6.5% at every point of the scan,
because the minimum moves from one corner to the other and never covers both.
