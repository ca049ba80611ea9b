# Bias legs drifted apart with temperature

The first bias drew its output base as one w=12 nf=6 device and its legs as w=2 fingers. ngspice picks
a model bin by the total width of an nf device, so the base and the legs sat in different bins and
drifted about 3.5% apart from −40 to 125 C, and the 1:4 multiplier pair was distorted the same way.
Legs of different widths also tracked temperature differently, since narrow pfet fingers carry about
twice the current per µm.

Fix: every matched device is its own instance of one 2 µm finger (w=1 for the multiplier NMOS), and
the leg weights are set by length only.
