# Clamp release step on VX

Without dummy switches the clamp left a step of −2.8 mV on VX at tt and −3.9 mV at ff_hot when it
opened, ten times the 0.3 mV budget. Half-size dummies driven by CLAMP_B still left −0.54 mV at tt and
−1.0 mV at ff_hot.

Cause: CLAMP falls in well under a nanosecond. During that edge the 6 pF on VX is a much lower
impedance than the 2 kΩ VCM source, so more than half of the channel charge goes to VX and not the
usual half.

Fix: dummies of w=10 against the w=16 switch, on CLAMP_B, which turns on 0.3 to 0.6 ns after the
switch opens. The clamp bench then gives −0.30 to +0.27 mV over the corners and crossings that were
run. The bench also needs reltol=1e-4, because the default gave +0.66 mV at tt from numerical error
alone.
