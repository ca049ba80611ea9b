# Search threshold below the ideal step fraction

The divider tap of the trim search was first set at K = 0.700, the fraction of its step that an
ideal second-order Butterworth response reaches 300 ns after the step at a cutoff of 1.027 MHz.
The search then kept code 12 at tt, 1.100 MHz, 10% high (`signoff sim signoff/gurbq.toml searched
--corner tt`, extracted core and bias, other blocks as schematics), and 30 mismatched dies took
codes 11 to 13 (searched_die, tt).

## Cause

The filter on transistors lags the ideal response. bench/search_fraction.sp (`make
search-fraction`) reads, for each code, the step fraction that VOUT reaches at the sampling edge
with the select and comparator in place, beside the code's cutoff. At tt, 27 C and 1.8 V, with the
sample 299.5 ns after STEP:

| Code | Cutoff (MHz) | Step fraction |
|---|---|---|
| 9 | 0.950 | 0.573 |
| 10 | 0.997 | 0.608 |
| 11 | 1.046 | 0.644 |
| 12 | 1.096 | 0.680 |

At 0.997 MHz the filter reaches 0.608 of the step where the ideal response reaches 0.68. The OTAs'
excess delay (doc/notes/ota_excess_delay.md), the 3 ns that STEP takes to reach OTA1's gate through
the shifter and the divider's 45 kΩ, and the 27 fF that the sampling capacitor adds to VOUT during
the search all delay the response. The fraction rises by about 0.75 for a unit change of ln f, so
1% of cutoff is 0.0075 of the step, 0.45 mV at 1.8 V.

The relation also moves with the process. At 27 C and 1.8 V the ss die (res and cap high) reaches
0.632 at code 16 (1.019 MHz) and the ff die (res and cap low) 0.617 at code 4 (1.021 MHz), so the
same tap puts the boundary between codes about 1.6% lower at ss and 0.7% higher at ff than at tt.

## Fix

- The boundary sits half a step above 1.012 MHz, the target that centres the drift windows as for
  the pin code (doc/notes/trim_target.md), so that the kept code is the nearest to it in log.
- K is 0.641. Among the taps that keep tt on code 10, ss on code 16 and ff on code 4 at 27 C and
  1.8 V, it is the one farthest from every nominal die's fraction at 27 C and 1.8 V and at the
  corner's own supply and temperature, where the nearest are tt's code 11 at 0.644 and ff_hot's
  code 4 at 0.639. A tap of 0.635 kept ss on code 15, whose window fell to 0.912 MHz at 125 C and
  1.62 V, and 0.638 left ff_hot's code 4 within 0.001 of the boundary, where the whole transient
  and the repeated steps decided it differently.
- The model's THRESHOLD_FRACTION takes the same value, and its own excess delays reproduce the lag
  (row model_searched_agreement).

## Result

With K = 0.641 the nominal dies keep code 10 at tt, 16 at ss_cold and 4 at ff_hot, both at the
corner and at 27 C and 1.8 V, and the searched bench's two codes agree at every corner
(`signoff sim signoff/gurbq.toml searched searched_window searched_die --corner C`, each locked
corner, extracted core and bias).
