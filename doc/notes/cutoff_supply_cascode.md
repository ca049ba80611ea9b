# Supply drift, attempt 1: a cascode on the multiplier's mirror

An lvt PMOS cascode, w = 4, l = 1, with its gate on pg, was placed under the output side of the
multiplier's PMOS mirror, so that the output device no longer sees VDDA less V(ng). Scratch decks,
tt, code 10, multiplier at the base current, extracted core:

| Change | Supply drift at 27 C | At 125 C | Cost |
|---|---|---|---|
| none | 2.6% | 3.0% | |
| lvt PMOS cascode under the multiplier's output side | 2.0% | 2.5% | one device |

The cascode takes the bias's share from 1.7% to 0.4% of reference current, but the OTAs' share
stays.

Not kept: the drift stays four times the row's 0.5%.
