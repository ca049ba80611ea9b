# OTA excess delay above 3 ns

The first OTA was sized for the offset budget, and its transconductance lags by 7.4 ns at 1 MHz at tt
(6.6 ns at ss_cold, 8.5 ns at ff_hot), against about 3 ns in the plan. These figures come from the
ota bench on the schematic.

Cause: pfet_01v8_lvt has a threshold mismatch of 10.9 mV·µm, about twice that of nfet_01v8_lvt. All
four PMOS mirror devices add to the input offset, and their gm/ID can't go below about 4.5 without
pushing the input pair out of saturation at ss, −40 C, 1.62 V. For these devices the product of the
offset squared and the delay is then fixed near 76 mV²·ns. The 20 µm² input pair adds about 1.6 ns
of its own because its length is 4.4 µm.

Sizings that were simulated at tt:

| PMOS W/L | NMOS W/L | Pair W/L | Delay | Mirror offset at 1σ |
|---|---|---|---|---|
| 1.3/2.8 | 0.8/3 | 4.7/4.4 | 7.4 ns | 4.3 mV |
| 1/2 | 0.6/2 | 4.5/4.5 | 4.8 ns | 6.3 mV |
| 2/1 | 1/1 | 5/4 | 3.0 ns | 10.3 mV |

Fix: we kept the offset budget, because the offset has no trim, and let the trim take out the
absolute delay. The middle code is set from the simulated cutoff. What is left in the cutoff budget
is the change of the delay over corners, about ±1 ns or ±0.5% of the cutoff.
