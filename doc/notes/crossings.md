# Blocks at the crossed corners

The locked corners pair slow transistors with cold and high res and cap, and fast transistors with
hot and low res and cap. We ran each block's shortest bench once more at the crossings that the
specification's ranges allow, with the command of `make crossings` (bench/crossings.toml, extracted core, the other
blocks as schematics, no mismatch):

| Corner | Process | Supply | Temperature | Res and cap |
|---|---|---|---|---|
| ss_cold_lowrc | ss | 1.62 V | −40 C | low |
| ff_hot_highrc | ff | 1.62 V | 125 C | high |
| sf_cold, fs_cold | sf, fs | 1.98 V | −40 C | typical |
| sf_hot, fs_hot | sf, fs | 1.62 V | 125 C | typical |

## Results

| Corner | Code | Bias start (startup, code of the corner) | Final current against the operating point | Bias start at code 4 (bias), BIAS_OK after it | Clamp resistance | OTA gm at VCM − 50 mV, VCM + 210 mV | Tail, pair margin | Wake-up, READY | Sleep current |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_lowrc | 0 | 0.48 µs | 1.000 | 0.62 µs, 0.18 µs | 712 Ω | 1.001, 0.999 | 77 mV, 162 mV | 1.76 µs, 3.03 µs | 0.057 µA |
| ff_hot_highrc | 7 | 0.98 µs | 1.000 | 0.91 µs, 0.17 µs | 467 Ω | 1.000, 0.993 | 140 mV, 330 mV | 1.77 µs, 3.03 µs | 0.202 µA |
| sf_cold | 4 | 0.72 µs | 1.000 | 0.74 µs, 0.09 µs | 162 Ω | 0.998, 1.007 | 275 mV, 281 mV | 1.62 µs, 2.93 µs | 0.090 µA |
| sf_hot | 4 | 0.64 µs | 1.000 | 0.65 µs, 0.19 µs | 455 Ω | 1.000, 0.983 | 145 mV, 131 mV | 1.78 µs, 3.03 µs | 0.102 µA |
| fs_cold | 4 | 0.72 µs | 1.000 | 0.74 µs, 0.10 µs | 227 Ω | 0.998, 1.007 | 228 mV, 562 mV | 1.62 µs, 2.93 µs | 0.094 µA |
| fs_hot | 4 | 0.64 µs | 1.000 | 0.65 µs, 0.20 µs | 699 Ω | 1.001, 0.990 | 98 mV, 409 mV | 1.70 µs, 3.03 µs | 0.162 µA |

The gm columns are ratios to gm at VCM. Every block works at every crossing. Every row of the
specification that these benches carry is met there (startup, wakeup, wakeup_fast, active_current
and sleep_current), and so is our own row startup_current. The active
current reaches 38.6 µA at ff_hot_highrc, inside 40 µA. ready_after_supply misses at every crossing
by −2.3 to −5.9 µs, as at the locked corners, for the reason given in signoff/pending.

## Miss and mend

The first run missed startup at ff_hot_highrc. There the trim search takes code 7, which puts all
seven trim legs on the PMOS gate line, and the bias took 1.016 µs to come within 5% of its final
current against 1 µs. A stronger injector (w = 1, l = 0.5) made it slower, 1.046 µs, because the
gate line overshot and came back. A weaker one settles sooner:

| Injector | ff_hot_highrc | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| w = 0.42, l = 1 (first) | 1.016 µs | 0.747 µs | 0.883 µs | 0.535 µs |
| w = 1, l = 0.5 | 1.046 µs | 0.763 µs | 0.885 µs | 0.563 µs |
| w = 0.42, l = 2 | 0.999 µs | 0.743 µs | 0.889 µs | 0.521 µs |
| w = 0.42, l = 4 (taken) | 0.979 µs | 0.743 µs | 0.903 µs | 0.501 µs |

All figures are startup.t_bias_us from `signoff sim ... startup` at the corner's own code. The
injector is now w = 0.42, l = 4. It costs 2% at ss_cold and about 0.1 µs of wake-up at the hot
crossings, and leaves 2% of margin at ff_hot_highrc. The case stays covered by `make crossings`.

## With the supply-good comparator

gurbq_good was added after the run above. We ran the wakeup, supply and startup benches again at
every crossing with the same command (extracted core, no mismatch):

| Corner | Bias start | Wake-up, READY | ready_after_supply | Active current | Sleep current |
|---|---|---|---|---|---|
| ss_cold_lowrc | 0.48 µs | 1.76 µs, 3.03 µs | 2.43 µs | 24.1 µA | 0.057 µA |
| ff_hot_highrc | 0.98 µs | 1.77 µs, 3.03 µs | 2.23 µs | 40.9 µA | 0.203 µA |
| sf_cold | 0.72 µs | 1.62 µs, 2.93 µs | 2.33 µs | 28.3 µA | 0.089 µA |
| sf_hot | 0.64 µs | 1.78 µs, 3.03 µs | 2.23 µs | 39.8 µA | 0.103 µA |
| fs_cold | 0.72 µs | 1.62 µs, 2.93 µs | 2.33 µs | 28.0 µA | 0.094 µA |
| fs_hot | 0.64 µs | 1.70 µs, 3.03 µs | 2.33 µs | 40.5 µA | 0.162 µA |

ready_after_supply is now met at every crossing. The comparator adds about 2.3 µA at the hot
crossings, and the active current passes 40 µA at ff_hot_highrc (40.9 µA) and fs_hot (40.5 µA).
The specification states the active current at typical only, where it is 33.0 µA, so this gates
nothing. It is listed in signoff/pending as active_current_hot_crossings, because the budget of
the plan holds 40 µA everywhere.


## A smaller comparator tail

To bring the hot crossings under 40 µA, the comparator's tail was made w = 0.42, l = 16 (a quarter
of its W/L). `signoff sim bench/crossings.toml supply` then gave 40.16 µA at ff_hot_highrc and
39.99 µA at fs_hot (schematic blocks, extracted core), 0.7 µA less at ff_hot_highrc. The bench
does not split the VDDA current by block; of the total, 2.3 µA is drawn from VCCD. The
slower comparator let VOUT move 2.23 mV while READY was high on the VDDA dip at ss_cold
(`signoff sim signoff/gurbq.toml ready_dip --corner ss_cold`), against 1.11 mV before and the 2 mV
row. The tail was put back to w = 0.84, l = 8; the supply current at the hot crossings stays
listed as active_current_hot_crossings. A fix has to come from the OTAs' and the bias's share.


## With the nineteen-code bias

The trim ladder, the drawn bias and the second supply-good comparator changed the bias currents
and the codes, and sf and fs are now also run with res and cap at both ends. `make crossings`
(bench/crossings.toml, core and bias extracted, no mismatch) on commit c4bd903, with ss_cold_lowrc
run again on commit 3de94e5 after the three longest trim legs were split (the others have no ss
devices). The supply-good trip stood at 1.85 VCM for part of this run, and no figure below depends
on it.

| Corner | Internal code | Bias start (startup) | Final current against the operating point | Bias start at code 10 (bias), BIAS_OK after it | Clamp resistance | OTA gm at VCM − 50 mV, VCM + 210 mV | Tail, pair margin | Wake-up, READY | Active current | Sleep current |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_lowrc | 2 | 0.52 µs | 1.000 | 0.62 µs, 0.28 µs | 712 Ω | 1.001, 0.999 | 77 mV, 162 mV | 2.02 µs, 3.12 µs | 28.2 µA | 0.057 µA |
| ff_hot_highrc | 16 | 0.84 µs | 1.000 | 0.79 µs, 0.27 µs | 467 Ω | 1.000, 0.993 | 140 mV, 330 mV | 1.92 µs, 3.12 µs | 45.6 µA | 0.207 µA |
| sf_cold | 10 | 0.64 µs | 1.000 | 0.65 µs, 0.14 µs | 162 Ω | 0.998, 1.007 | 275 mV, 281 mV | 1.84 µs, 3.02 µs | 34.1 µA | 0.089 µA |
| sf_hot | 10 | 0.59 µs | 1.000 | 0.60 µs, 0.30 µs | 455 Ω | 1.000, 0.983 | 145 mV, 131 mV | 1.91 µs, 3.12 µs | 45.2 µA | 0.105 µA |
| fs_cold | 10 | 0.65 µs | 1.000 | 0.66 µs, 0.15 µs | 227 Ω | 0.998, 1.007 | 228 mV, 562 mV | 1.84 µs, 3.02 µs | 33.0 µA | 0.095 µA |
| fs_hot | 10 | 0.60 µs | 1.000 | 0.61 µs, 0.32 µs | 699 Ω | 1.001, 0.990 | 98 mV, 409 mV | 1.97 µs, 3.23 µs | 44.6 µA | 0.165 µA |
| sf_cold_lowrc | 4 | 0.50 µs | 1.000 | 0.58 µs, 0.14 µs | 162 Ω | 0.998, 1.007 | 275 mV, 281 mV | 1.83 µs, 3.02 µs | 34.4 µA | 0.091 µA |
| sf_cold_highrc | 16 | 0.76 µs | 1.000 | 0.71 µs, 0.14 µs | 162 Ω | 0.998, 1.007 | 275 mV, 281 mV | 1.78 µs, 3.02 µs | 36.1 µA | 0.092 µA |
| sf_hot_lowrc | 4 | 0.28 µs | 1.000 | 0.28 µs, 0.30 µs | 455 Ω | 1.000, 0.983 | 145 mV, 131 mV | 1.82 µs, 3.12 µs | 46.8 µA | 0.105 µA |
| sf_hot_highrc | 16 | 0.81 µs | 1.000 | 0.77 µs, 0.30 µs | 455 Ω | 1.000, 0.983 | 145 mV, 131 mV | 2.11 µs, 3.23 µs | 47.6 µA | 0.104 µA |
| fs_cold_lowrc | 4 | 0.50 µs | 1.000 | 0.59 µs, 0.15 µs | 227 Ω | 0.998, 1.007 | 228 mV, 562 mV | 1.83 µs, 3.02 µs | 33.6 µA | 0.095 µA |
| fs_cold_highrc | 16 | 0.76 µs | 1.000 | 0.73 µs, 0.15 µs | 227 Ω | 0.998, 1.007 | 228 mV, 562 mV | 1.76 µs, 3.02 µs | 35.4 µA | 0.095 µA |
| fs_hot_lowrc | 2 | 0.28 µs | 1.000 | 0.40 µs, 0.32 µs | 699 Ω | 1.001, 0.990 | 98 mV, 409 mV | 1.89 µs, 3.12 µs | 43.3 µA | 0.165 µA |
| fs_hot_highrc | 16 | 0.83 µs | 1.000 | 0.78 µs, 0.32 µs | 699 Ω | 1.001, 0.990 | 98 mV, 409 mV | 2.00 µs, 3.23 µs | 47.2 µA | 0.166 µA |

Every block works at every crossing, and the rows that these benches carry are met there:
startup (0.84 µs at worst, ff_hot_highrc), wakeup (2.11 µs at worst, sf_hot_highrc), sleep_current
(0.21 µA at worst) and startup_current. The stretch row wakeup_fast (2 µs) misses at ss_cold_lowrc
(2.02 µs) and sf_hot_highrc (2.11 µs). The active current reaches 47.6 µA at sf_hot_highrc, where
the top code meets 125 C. The specification states
40 µA at typical only, where it is 38.0 µA, so this gates nothing, and it stays listed as
active_current_hot_crossings. Against the first crossings above, the multiplier now carries twice
the base current (about 3.5 µA at tt) and the second comparator adds about 0.5 µA.

## Active current at every corner and crossing

The supply bench was run on the tree of commit 0e39f11 at the three locked corners
(`signoff sim signoff/gurbq.toml supply --corner ss_cold,tt,ff_hot`) and at the fourteen crossings
(`signoff sim bench/crossings.toml supply --corner ...`), core and bias extracted, the other blocks
as schematics. The macro runs with the sequencer's RTL, and the sequencer's own VCCD current comes
from its standard-cell netlist alone in the same states. Currents are VDDA and VCCD together:

| Corner | Process, supply, temperature, res and cap | Internal code | Active | Of which the cells | Sleep |
|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C | 10 | 38.5 µA | 2.62 µA | 0.096 µA |
| ss_cold | ss, 1.62 V, −40 C, high | 16 | 32.4 µA | 2.23 µA | 0.058 µA |
| ff_hot | ff, 1.98 V, 125 C, low | 4 | 51.2 µA | 4.49 µA | 0.508 µA |
| ss_cold_lowrc | ss, 1.62 V, −40 C, low | 2 | 28.7 µA | 2.23 µA | 0.059 µA |
| ff_hot_highrc | ff, 1.62 V, 125 C, high | 16 | 46.1 µA | 2.88 µA | 0.261 µA |
| sf_cold | sf, 1.98 V, −40 C, typical | 10 | 36.9 µA | 4.78 µA | 0.093 µA |
| sf_hot | sf, 1.62 V, 125 C, typical | 10 | 45.4 µA | 2.48 µA | 0.119 µA |
| fs_cold | fs, 1.98 V, −40 C, typical | 10 | 33.9 µA | 2.88 µA | 0.097 µA |
| fs_hot | fs, 1.62 V, 125 C, typical | 10 | 45.4 µA | 2.73 µA | 0.210 µA |
| sf_cold_lowrc | sf, 1.98 V, −40 C, low | 4 | 37.4 µA | 4.78 µA | 0.093 µA |
| sf_cold_highrc | sf, 1.98 V, −40 C, high | 16 | 39.1 µA | 4.78 µA | 0.092 µA |
| sf_hot_lowrc | sf, 1.62 V, 125 C, low | 4 | 47.0 µA | 2.48 µA | 0.118 µA |
| sf_hot_highrc | sf, 1.62 V, 125 C, high | 16 | 47.8 µA | 2.48 µA | 0.118 µA |
| fs_cold_lowrc | fs, 1.98 V, −40 C, low | 2 | 32.6 µA | 2.88 µA | 0.097 µA |
| fs_cold_highrc | fs, 1.98 V, −40 C, high | 16 | 36.3 µA | 2.88 µA | 0.096 µA |
| fs_hot_lowrc | fs, 1.62 V, 125 C, low | 2 | 44.1 µA | 2.73 µA | 0.210 µA |
| fs_hot_highrc | fs, 1.62 V, 125 C, high | 16 | 48.0 µA | 2.73 µA | 0.209 µA |

The largest active current is 51.2 µA at ff_hot, a locked corner, where fast devices at 125 C and
1.98 V draw the most. Of the crossings, fs_hot_highrc is highest at 48.0 µA. The pending row named
47.6 µA at sf_hot_highrc as the worst case, from the crossings alone on commit c4bd903, while CI's
own supply run of 93199b7 printed 51.3 µA at ff_hot. The row is now active_current_corners and names
ff_hot. The 40 µA of the specification holds at tt (38.5 µA), where it is stated.

The same tree's tt and ff_hot figures against the supply bench of 93199b7, which ran the
standard-cell sequencer inside the whole macro: active 38.540 against 38.539 µA at tt and 51.207
against 51.293 µA at ff_hot, sleep 0.5078 against 0.5080 µA at ff_hot. The ff_hot active figure is
0.17% lower, from the sequencer's VCCD current (4.49 against 4.58 µA), whose outputs now drive an
estimated 20 fF each in place of the macro's inputs. The sleep current at tt reads 0.096 against
0.090 µA. The cells' average over other sleep windows of the same deck ran from 0.087 to 0.094 µA at
tt and from 0.488 to 0.492 µA at ff_hot (scratch runs outside the repository), so the tt figure
carries a few percent from the window. The sleep row is judged at ff_hot.
