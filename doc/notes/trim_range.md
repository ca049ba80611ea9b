# Trim range too narrow for the reference in strong inversion

With the reference device near strong inversion (needed for the temperature flattening), the bias
current goes as 1/R² and the OTA gm as I^0.68, so the cutoff follows about R^−1.36/C. A sweep of the
cutoff at 27 C and 1.8 V over tt, ss, ff, sf and fs with res and cap nominal, high and low gave
0.737 MHz (high) and 1.418 MHz (low) at the code that gave 1.000 MHz at tt, a ratio of 1.92. The
first legs stepped the cutoff by 7.4%, which covers only 1.65 over eight codes.

Fix: the legs were retuned to cutoff steps of 1.10 (current steps near 1.15), centred at 1.00 MHz
between codes 3 and 4 at tt. Eight codes now span 1.94. The sweep (an experiment script on the
schematic, not a committed bench) still leaves ss with res and cap low at +15.8% on code 0, and
tt, sf and fs with res and cap high near +9% on code 7, because ss runs about 6% above tt at the same
code and ff about 5% below. The crossed corners are open, see signoff/pending.
