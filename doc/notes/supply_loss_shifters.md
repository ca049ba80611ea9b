# Level shifters with one supply lost

gurbq_drv moves EN, RUN and TRIM from VCCD to VDDA, and BIAS_OK from VDDA to VCCD, through
cross-coupled shifters. A shifter of this kind holds its last state when the supply on its input
side is gone, because both of its NMOS inputs turn off together.

The supply_loss bench showed it at tt on the drivers before the fix:

| Case | Figure | Before | After |
|---|---|---|---|
| VDDA falls to 0 in 100 ns while awake, VCCD held | BIAS_OK | 1.8 V | 0.0 V |
| VCCD falls to 0 in 100 ns while awake, VDDA held | VDDA current | 27.1 µA | 0.002 µA |
| | PD, CLAMP | 0 V, 0 V | 1.8 V, 1.8 V |
| VDDA rises with VCCD off | VDDA current | 3.4 µA | 0.001 µA |

Without VDDA, BIAS_OK stayed high and the sequencer kept READY high with no analog supply. Without
VCCD, the macro stayed awake with its clamps open. With VCCD off from the start, the EN shifter
resolved awake on its own node capacitances, and the TRIM shifters rested halfway, so the decode
gates carried a crowbar current.

Fix: each side has a supply-present qualifier, an inverter on its own supply whose input is the
other supply.

- vccd_lost, on VDDA, pulls the low side of the EN, RUN and TRIM shifters down, so PD is high, the
  clamps are on, the bias is off and the thermometer lines sit at code 0.
- vdda_lost, on VCCD, pulls the high side of the BIAS_OK shifter down, so BIAS_OK reads low.

With both supplies up, each qualifier's PMOS sees at most the 0.36 V allowed between the supplies,
below its threshold, and its pull-down is off, so neither draws more than leakage. The bench reads
the current of the whole of gurbq_drv, awake, at both splits (i_drv_split_na).

`signoff sim signoff/gurbq.toml supply_loss --corner C`, extracted core:

| Corner | BIAS_OK without VDDA | VDDA current without VCCD (lost, absent) | Drivers at split supplies |
|---|---|---|---|
| tt | 0.0 V | 0.0019 µA, 0.0014 µA | 0.12 nA |
| ss_cold | 0.0 V | 0.0016 µA, 0.0011 µA | 0.12 nA |
| ff_hot | 0.0 V | 0.017 µA, 0.017 µA | 1.86 nA |

PD and CLAMP sit at VDDA in every case without VCCD.
