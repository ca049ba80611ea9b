# First-cut measurements at tt

The cutoff budget has almost no slack, so the cutoff against temperature and the excess delay of the
OTAs were measured at tt before any block was refined, and again after the first refinements. All
figures are from the schematic.

## Excess delay of the OTAs

Both OTAs are the same subcircuit. The ota bench (`signoff sim signoff/gurbq.toml ota --corner tt`,
with ss_cold and ff_hot) reads the phase of the transconductance at 1 MHz and converts it to a delay.

| Corner | First cut | After the tail replica |
|---|---|---|
| tt | 7.41 ns | 7.50 ns |
| ss_cold | 6.60 ns | 6.52 ns |
| ff_hot | 8.46 ns | 8.71 ns |

The plan assumed about 3 ns. Why it is larger, and why we kept it, is in doc/notes/ota_excess_delay.md.

## Cutoff against temperature

From the ac bench at tt (`signoff sim signoff/gurbq.toml ac --corner tt`), with the trim code from its
own search at 27 C and 1.8 V. The first cut had the reference device at w=1 l=2 and the input pair
in one finger; the second has the reference at l=7, cutoff steps of 1.10 and the tail replica.

| Temperature | First cut, code 3, 1.62 V | 1.98 V | Refined, code 4, 1.62 V | 1.98 V |
|---|---|---|---|---|
| −40 C | 1.041 MHz | 1.090 MHz | 1.034 MHz | 1.060 MHz |
| 27 C | 1.002 MHz | 1.043 MHz | 1.031 MHz | 1.057 MHz |
| 125 C | 0.920 MHz | 0.956 MHz | 1.004 MHz | 1.035 MHz |

The first cut fell by 12% from −40 to 125 C and moved 4% with the supply. The refined circuit moves
3% with temperature and 2.5% with the supply at tt, and every corner of the cutoff row lies within
0.925 to 1.060 MHz (the full sign-off run of the same commit).
