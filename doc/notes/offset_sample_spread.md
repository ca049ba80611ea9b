# Offset estimate from thirty fixed seeds

The offset row takes mean ± 3σ of 30 mismatch samples with fixed seeds. ngspice draws the
mismatch of each device in netlist order, so a netlist with more devices ahead of the OTAs gives
the OTAs other draws, and the 30 samples become another set. The trim ladder, the drawn bias and
the second supply-good comparator added a few hundred devices to the macro, and the estimate moved:

| Netlist (`signoff sim signoff/gurbq.toml offset --corner tt --samples 30`) | Mean ± 3σ |
|---|---|
| before the ladder (commit 522ed8c), core extracted | −7.1 to 6.9 mV |
| with the ladder, bias and core extracted (commit 8401e58) | −12.4 to 11.8 mV |
| the same after the three longest legs were split (commit 1e41d04, in CI) | −12.9 to 11.6 mV |
| the same, bias as a schematic | −10.0 to 9.7 mV |
| the same, bias extracted, the former supply-good comparator | −16.5 to 12.4 mV |

The OTAs and their operating point are the same in every row, and no operating point failed, so
the spread is that of the estimate itself. A σ taken from 30 samples is uncertain by about 13%
at 1σ, and the first estimate was low. We take the present run's figure, 12.9 mV against the
specification's 20 mV, and read the architecture's budget (5 mV at 1σ, 15 mV at 3σ) as the
expected value.
