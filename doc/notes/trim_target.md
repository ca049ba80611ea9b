# Trim search aimed at the edge of the drift window

The first trim search took the code whose cutoff at 27 C and 1.8 V lay nearest 1.000 MHz. The
cutoff of a fixed code falls more over temperature and supply than it rises, at every process
corner, so a code chosen this way sat at the low edge of its window. At tt, code 4 gave 1.045 MHz
and code 3 0.949 MHz at 27 C on the schematic with wire-load estimates, and code 4 won by 0.3% of
error. A shift of 0.3% at 27 C, well within what extraction adds, would have moved the search to
code 3, which falls below 0.92 MHz at 125 C and 1.62 V.

## Fix

- The search target is the 27 C cutoff that centres the windows. The window of a code, relative
  to its own 27 C cutoff, was read from the ac bench at −40, 27 and 125 C and 1.62 and 1.98 V on the
  extracted core: −4.0% to +1.4% at tt, −4.3% to +2.9% at ff_hot and −6.5% to +3.1% at ss_cold.
  Their centres average −1.2%, so the target is 1.012 MHz. tests/cases/trim_search_target.sp
  holds a pair of codes that a search aimed at 1 MHz resolves the other way.
- The trim steps are 10% apart, so a corner can only be centred by moving the whole code grid. The
  bias resistor was shortened by 1.1% (about 1.5% more cutoff), which puts the 27 C cutoffs of the
  locked corners at 1.052 MHz (tt, code 4), 1.004 MHz (ss_cold, code 6) and 0.974 MHz (ff_hot,
  code 0). A die of another process lies anywhere between two codes and does not get this margin,
  see doc/notes/trim_range.md.
- The ac bench prints cutoff_deviation_pct, and the project row cutoff_centring holds it within
  ±7%, 1% inside the limits.

## Result

`signoff sim signoff/gurbq.toml ac --samples 0` at each locked corner, extracted core, over −40, 27
and 125 C and 1.62 and 1.98 V:

| Corner | Code | Lowest | Highest | Margin |
|---|---|---|---|---|
| tt | 4 | 1.0099 MHz | 1.0672 MHz | 1.3% |
| ss_cold | 6 | 0.9387 MHz | 1.0358 MHz | 1.9% |
| ff_hot | 0 | 0.9324 MHz | 1.0028 MHz | 1.2% |

The search keeps its choice while the 27 C cutoff moves less than 0.8% at tt and ff_hot. Beyond
that, tt would take code 3 and ff_hot code 1. Scaled from the windows above (an estimate, not a
run), code 3 at tt would reach down to about 0.923 MHz and code 1 at ff_hot up to about 1.087 MHz.
The width of the windows is the cause, and it stays open in signoff/pending (cutoff_supply and
cutoff_crossed_corners).
