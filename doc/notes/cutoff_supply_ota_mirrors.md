# Supply drift, attempt 2: longer OTA mirrors

The OTAs' PMOS mirrors were made twice as long and twice as wide, so that their output conductance
halves. Scratch decks, tt, code 10, multiplier at the base current, schematic core:

| Change | Supply drift at 27 C | Cost |
|---|---|---|
| none | 2.4% | |
| OTA mirrors at twice the length and width | 2.07% | cutoff +15% from the slower mirror poles, core redrawn |

Not kept: the drift falls by 0.3% only, the slower mirror poles move the cutoff's excess delay by
15%, which the trim ladder and the search's tap would have to follow, and the core would need to be
redrawn.
