# Cutoff moved 4% with the supply

At tt and 27 C the cutoff rose by about 4% from 1.62 to 1.98 V, against ±0.5% in the budget. Holding
VCM at 0.9 V halved it. The OTA's IBIAS diode sat at a fixed drain voltage while the tail's drain
followed the input common mode (VCM is half of VDDA), so the tail current moved 2.4% over the
range. The remaining half comes from the bias block's multiplier mirror (about 1.35%, the output
conductance of its mirror output device and cascode) and from the OTA's PMOS mirrors (about 1.1%).

Fix so far: two half-size copies of the input pair, gated by INP and INN, hold the IBIAS diode's
drain at the tail voltage. The tail then copies IBIAS within 0.1% from 0.81 to 0.99 V of common
mode, and the cutoff moves −1.3% / +1.1% over the supply range at tt. Longer lvt PMOS mirrors and
PMOS cascodes were tried and made it no better or cost gm and delay. The rest is open, see
signoff/pending.
