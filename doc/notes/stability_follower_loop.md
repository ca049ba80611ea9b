# False phase margin of the follower loop

The first stability bench opened OTA2's follower loop alone and printed a margin of 441°. With the
outer loop still closed through OTA1 and C1, the return ratio at OTA2's inverting input is band-pass
(sC1 gm2 / (s² C1 C2 + gm1 gm2)), so it crosses unity twice and its phase turns by 180° at the
resonance, where the continuous phase picked the wrong branch.

Fix: the follower copy in the stability bench also grounds OTA1's inverting input for AC (through
the same inductor and capacitor break), so the follower loop is measured with the outer loop open.
The two margins at tt are then 86.5° (follower) and 64.2° (two-integrator loop).
