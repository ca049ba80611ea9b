# BIAS_OK on a rising supply

With a standard-threshold PMOS pull-up, the bias-good comparator's pull-up turned off below about
1 V of VDDA, so BIAS_OK read high on a supply ramp before the bias ran at all. Fix: the pull-up is
three long pfet_01v8_lvt devices in series.

The fixed pull-up also sets the threshold. To rise at every corner (the copy falls to about 0.66 of
nominal at −40 C with high resistance, while the lvt pull-up grows about 1.9 times at 1.98 V and
−40 C), it trips near 21% of the nominal current at tt, not near half. On a slow ramp BIAS_OK then
rises at 1.05 to 1.2 V, when the bias is at 17 to 20% of its final current. The sequencer's T_BIAS
and T_SETTLE still hold READY back; the startup bench prints how long READY stays low after VDDA and
the bias are good (t_ready_margin_us).
