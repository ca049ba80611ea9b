# Drift window, attempt 1: trim legs of another width

The ac bench with the internal code forced, extracted core, bias as a schematic, span of each code
over −40 to 125 C and 1.62 to 1.98 V. The table reads every ladder at the codes that the 2 µm
ladder's searches took, tt code 10, ss_cold code 16 and ff_hot code 4.

| Legs on a 2 µm base | tt, code 10 | ss_cold, code 16 | ff_hot, code 4 | Start-up at ss_cold |
|---|---|---|---|---|
| 1 µm wide | 12.3% | 23.9% | 3.7% | not run |
| 2 µm wide | 4.2% | 9.3% | 6.8% | 1.89 µs |
| 1 µm up to W/L 0.25, then 2 µm | 9.7% | 14.1% | 3.7% | 1.21 µs |

The 2 µm legs gave the narrowest windows of any ladder tried, but their gate area put the bias
start-up at 1.41 µs at tt and 1.89 µs at ss_cold (startup bench), against the specification's
1 µs. Narrower legs drift away from the base over temperature, because a narrow PMOS has another
threshold.

Not kept: the start-up row of the specification fails with 2 µm legs, and the windows at ss_cold
stay above 6.5% in every case (doc/notes/trim_ladder.md).
