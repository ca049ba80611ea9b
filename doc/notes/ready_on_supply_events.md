# READY on supply ramps and dips

READY promises that VOUT is within 2 mV of its settled value for as long as READY is high. Three
benches hold it to that, each with EN high, VIN at VCM + 200 mV, and VCM and VIN from references
that do not follow VDDA (bench/ready_events.inc):

- ready_ramp20: VDDA from 0 V to the corner's supply in 20 µs,
- ready_ramp100: the same in 100 µs,
- ready_dip: VDDA from the corner's supply to 0 V in 1 µs and back in 10 µs, with VCCD held.

Each prints hold_error_mv (bench/measure/hold.inc), the largest |VOUT − settled value| while READY
is high, and hold_vdda_at_ready_v, the lowest VDDA seen with READY high. The sequencer runs as its
RTL through d_cosim there (bench/seq_rtl.inc): the supply is what moves, VCCD is held, and the
standard-cell netlist made a 100 µs run take over half an hour.

## What we measured

Before gurbq_good (below), with the drivers' supply qualifiers in place and READY gated by BIAS_OK,
`signoff run signoff/gurbq.toml` on the extracted core (commit f2a0198) gave:

| Corner | ready_ramp20 | ready_ramp100 | ready_dip | Lowest VDDA with READY high (20 µs, 100 µs, dip) |
|---|---|---|---|---|
| tt | 89.6 mV | 500.3 mV | 114.8 mV | 1.31 V, 0.99 V, 0.67 V |
| ss_cold | 6.0 mV | 374.0 mV | 70.4 mV | 1.40 V, 1.13 V, 0.53 V |
| ff_hot | 231.5 mV | 452.1 mV | 150.9 mV | 1.19 V, 0.90 V, 0.75 V |

On both ramps READY rises long before the output can hold its final value, and in the dip READY
stays high while the output falls with VDDA.

## Cause

BIAS_OK reports that the bias runs at about a fifth of its current. On a rising supply that happens
near 0.9 to 1.4 V, and on a falling supply BIAS_OK stays high down to 0.53 to 0.75 V (last column
above). The output needs far more than that. A DC sweep of VDDA with the macro awake, a scratch
deck that was not kept, gives the supply at which VOUT is 2 mV away from its value at the corner's
own supply:

| Corner | VCM | VDDA for 2 mV |
|---|---|---|
| tt | 0.90 V | 1.50 V |
| ss_cold | 0.81 V | 1.39 V |
| ff_hot | 0.99 V | 1.69 V |

The limit is the OTAs' headroom above an output at VCM + 200 mV (PMOS mirrors and input pair
drains), so it moves with VCM. At ff_hot VOUT still moves 4.2 mV between 1.62 and 1.98 V of VDDA.

## What gurbq_drv can and cannot do

- The sequencer now gates READY with BIAS_OK directly, ahead of the two-flop synchronizer, so
  READY falls within a gate delay of BIAS_OK instead of two to three clocks later. This cannot
  help while BIAS_OK itself stays high.
- A supply-good detector on VDDA alone cannot close the ramps. Its threshold would have to lie
  between 1.50 V and a little below 1.62 V at tt, above 1.39 V at ss_cold and above 1.69 V at ff_hot, while
  staying below 1.62 V at every corner, or the macro never wakes at the lowest supply. ff_hot's
  requirement is above that bound, and a threshold built from device thresholds moves the wrong
  way with process and temperature.

## Fix

A detector that compares VDDA with VCM closes all three events. With VCM at half the supply, VDDA
must stay above about 1.72 VCM (ss_cold and ff_hot, from the table above) for the output to hold,
and it is 2 VCM in operation. gurbq_good divides VDDA by two matched res_high_po legs and compares
the tap with VCM in an NMOS pair, so it trips at VDDA = 1.9 VCM at every corner. Its output gates
the bias's own BIAS_OK ahead of the level shifter, so the sequencer restarts its count whenever the
supply leaves that range. It draws about 3 µA awake and nothing in sleep, where both sides of the
comparator rest at VDDA.

## Attempts

1. READY gated by BIAS_OK ahead of the synchronizer (kept): READY falls with BIAS_OK, but BIAS_OK
   itself stayed high down to 0.5 to 0.75 V of VDDA in the dip, so all three rows still missed
   (figures above).
2. gurbq_good tripping at VDDA = 1.85 VCM with a 1 µA tail: the ramps held (below 0.02 mV), and
   ready_after_supply was met for the first time, but the dip missed at ss_cold (2.23 mV) and
   ff_hot (2.04 mV). READY fell only at 1.39 and 1.76 V, 60 to 100 mV of VDDA after the trip,
   because the comparator was slow. The first netlist also drew 20 µA in sleep: the load mirror
   was pulled up while the output was pulled down, and the pair conducted between them.
3. gurbq_good tripping at 1.9 VCM with a 2 µA tail, both sides of the comparator pulled to VDDA
   in sleep (kept). `signoff sim signoff/gurbq.toml BENCH --corner C`, extracted core:

| Corner | ready_ramp20 | ready_ramp100 | ready_dip | READY falls in the dip at | ready_after_supply |
|---|---|---|---|---|---|
| tt | 0.004 mV | 0.019 mV | 1.07 mV | 1.66 V | 2.33 µs |
| ss_cold | 0.009 mV | 0.013 mV | 1.11 mV | 1.47 V | 2.43 µs |
| ff_hot | 0.012 mV | 0.039 mV | 1.44 mV | 1.83 V | 2.23 µs |

The trip follows VCM, so a VCM that follows VDDA (a reference buffer on VDDA itself) never trips
it, and READY then rests on BIAS_OK alone. The benches hold VCM from its own reference, as the specification's bench feeds it.
