# Trim range too narrow for the reference in strong inversion

With the reference device near strong inversion (needed for the temperature flattening), the bias
current goes as 1/R² and the OTA gm as I^0.68, so the cutoff follows about R^−1.36/C. A sweep of the
cutoff at 27 C and 1.8 V over tt, ss, ff, sf and fs with res and cap nominal, high and low gave
0.737 MHz (high) and 1.418 MHz (low) at the code that gave 1.000 MHz at tt, a ratio of 1.92. The
first legs stepped the cutoff by 7.4%, which covers only 1.65 over eight codes.

Fix: the legs were retuned to cutoff steps of 1.10 (current steps near 1.15). Eight codes now span
1.94.

## Crossed corners

`make crossed` (scripts/crossed_corners.py) runs bench/ac.sp on the extracted core, with the other
blocks as schematics, for tt, ss, ff, sf and fs with res and cap low, typical and high. Each pair
finds its code at 27 C and 1.8 V on its nominal die, then reads the cutoff at −40, 27 and
125 C and 1.62 and 1.98 V. Its pairs with typical res and cap for tt, ss high and ff low repeat the
locked corners of `signoff sim` to four digits. Result with the drawn core and the bias resistor
of 116.15 µm, outside CI:

| Transistors | res and cap | Code | Lowest MHz | Highest MHz |
|---|---|---|---|---|
| tt | low | 0 | 0.9929 | 1.0732 |
| tt | typical | 4 | 1.0099 | 1.0672 |
| tt | high | 7 | 0.9711 | 1.0975, outside |
| ss | low | 0 | 1.0497 | 1.1484, outside |
| ss | typical | 3 | 0.9841 | 1.0290 |
| ss | high | 6 | 0.9387 | 1.0358 |
| ff | low | 0 | 0.9324 | 1.0028 |
| ff | typical | 4 | 0.9550 | 1.0091 |
| ff | high | 7 | 0.9300 | 1.0474 |
| sf | low | 0 | 0.9851 | 1.0656 |
| sf | typical | 4 | 1.0040 | 1.0653 |
| sf | high | 7 | 0.9668 | 1.0917, outside |
| fs | low | 0 | 0.9990 | 1.0825, outside |
| fs | typical | 4 | 1.0105 | 1.0701 |
| fs | high | 7 | 0.9657 | 1.1041, outside |

Five pairs miss. ss with res and cap low is high on code 0 at 27 C and 1.8 V, beyond the range.
tt, sf and fs with res and cap high sit high on code 7, the top of the range, and then rise with
the supply and the cold. fs with res and cap low misses by 0.2% on code 0. The range needs about
one more step at the fast end and one at the slow end, and the supply and temperature drift must
shrink by a few percent. Both are open in signoff/pending.

The sweep of the first landing (schematic with wire-load estimates and the longer resistor) had
four misses, with fs and high res and cap low on code 6 rather than high on code 7.

## With the nineteen-code ladder

The same sweep on commit 3de94e5 (`make crossed`, core and bias extracted, the other blocks as
schematics), where pin code k selects internal code 2k + 2 and the internal codes step the cutoff
by about 5%:

| Transistors | res and cap | Pin code (internal) | Lowest MHz | Highest MHz |
|---|---|---|---|---|
| tt | low | 1 (4) | 1.0010 | 1.0821, outside |
| tt | typical | 4 (10) | 0.9617 | 1.0100 |
| tt | high | 7 (16) | 0.9284 | 1.0216 |
| ss | low | 0 (2) | 0.9357 | 1.0271 |
| ss | typical | 4 (10) | 0.9876 | 1.0426 |
| ss | high | 7 (16) | 0.9459 | 1.0486 |
| ff | low | 1 (4) | 0.9661 | 1.0463 |
| ff | typical | 4 (10) | 0.9352 | 0.9779 |
| ff | high | 7 (16) | 0.9091 | 0.9950, outside |
| sf | low | 1 (4) | 0.9956 | 1.0795 |
| sf | typical | 4 (10) | 0.9606 | 1.0075 |
| sf | high | 7 (16) | 0.9270 | 1.0155 |
| fs | low | 0 (2) | 0.9076 | 0.9964, outside |
| fs | typical | 4 (10) | 0.9601 | 1.0133 |
| fs | high | 7 (16) | 0.9237 | 1.0283 |

Three pairs miss, against five before. tt with res and cap low reaches 1.082 MHz on pin code 1,
and ff with res and cap high and fs with res and cap low fall to 0.909 and 0.908 MHz. The misses
come from the 10% steps of the pin codes together with drift windows of 9 to 10% at the codes far
from the flattest one (doc/notes/cutoff_drift_span.md). The internal codes between the pin codes,
and the two beyond each end, are for the on-chip search.

## With the on-chip search

`make crossed-searched` on the tree of commit 7a728aa (core and bias extracted, the other blocks
as schematics) runs bench/searched_window.sp for each pair: the search's decisions at 27 C and
1.8 V pick an internal code, and that code is read at −40, 27 and 125 C and 1.62 and 1.98 V.

| Transistors | res and cap | Internal code | Lowest MHz | Highest MHz |
|---|---|---|---|---|
| tt | low | 3 | 0.9524 | 1.0354 |
| tt | typical | 10 | 0.9621 | 1.0102 |
| tt | high | 16 | 0.9288 | 1.0218 |
| ss | low | 3 | 0.9876 | 1.0716 |
| ss | typical | 10 | 0.9881 | 1.0429 |
| ss | high | 16 | 0.9464 | 1.0489 |
| ff | low | 4 | 0.9664 | 1.0464 |
| ff | typical | 11 | 0.9756 | 1.0268 |
| ff | high | 17 | 0.9464 | 1.0491 |
| sf | low | 3 | 0.9468 | 1.0322 |
| sf | typical | 10 | 0.9609 | 1.0077 |
| sf | high | 16 | 0.9273 | 1.0156 |
| fs | low | 3 | 0.9586 | 1.0405 |
| fs | typical | 10 | 0.9605 | 1.0135 |
| fs | high | 16 | 0.9241 | 1.0285 |

Every pair holds 0.92 to 1.08 MHz. The three pairs that miss on their pin codes take an odd
internal code (3 for tt and fs with res and cap low) or one beyond the pin range (17 for ff with
res and cap high). The narrowest margins are fs with res and cap high at 0.924 MHz and ss with res
and cap low at 1.072 MHz.
