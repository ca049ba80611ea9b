# Trim range too narrow for the reference in strong inversion

With the reference device near strong inversion (needed for the temperature flattening), the bias
current goes as 1/R² and the OTA gm as I^0.68, so the cutoff follows about R^−1.36/C. A sweep of the
cutoff at 27 C and 1.8 V over tt, ss, ff, sf and fs with res and cap nominal, high and low gave
0.737 MHz (high) and 1.418 MHz (low) at the code that gave 1.000 MHz at tt, a ratio of 1.92. The
first legs stepped the cutoff by 7.4%, which covers only 1.65 over eight codes.

Fix: the legs were retuned to cutoff steps of 1.10 (current steps near 1.15). Eight codes now span
1.94.

## Crossed corners

`make crossed` (scripts/crossed_corners.py) runs bench/ac.sp on the schematic for tt, ss, ff, sf and
fs with res and cap low, typical and high. Each pair finds its code at 27 C and 1.8 V on the
nominal search copy, then reads the cutoff at −40, 27 and 125 C and 1.62 and 1.98 V. Its pairs with
typical res and cap for tt, ss high and ff low repeat the locked corners of `signoff run` to four
digits. Result on the schematic, at the commit that added the sweep:

| Transistors | res and cap | Code | Lowest MHz | Highest MHz |
|---|---|---|---|---|
| tt | low | 0 | 0.9860 | 1.0657 |
| tt | typical | 4 | 1.0037 | 1.0596 |
| tt | high | 7 | 0.9659 | 1.0898, outside |
| ss | low | 0 | 1.0496 | 1.1412, outside |
| ss | typical | 3 | 0.9790 | 1.0216 |
| ss | high | 6 | 0.9334 | 1.0285 |
| ff | low | 0 | 0.9253 | 0.9953 |
| ff | typical | 4 | 0.9485 | 1.0015 |
| ff | high | 7 | 0.9246 | 1.0398 |
| sf | low | 0 | 0.9780 | 1.0578 |
| sf | typical | 4 | 0.9976 | 1.0569 |
| sf | high | 7 | 0.9614 | 1.0832, outside |
| fs | low | 0 | 0.9926 | 1.0756 |
| fs | typical | 3 | 0.9275 | 0.9642 |
| fs | high | 6 | 0.8889 | 0.9808, outside |

Four pairs miss. ss with res and cap low is 10.4% high on code 0 at 27 C and 1.8 V, beyond the
range. tt and sf with res and cap high sit 4.5% and 3.8% high on code 7 and then rise with the
supply and the cold. fs with res and cap high falls just past the half step onto code 6, 5.0% low,
and then falls with the heat. The range needs about one more step at the fast end, and the
supply and temperature drift must shrink by a few percent; both are open in signoff/pending.
