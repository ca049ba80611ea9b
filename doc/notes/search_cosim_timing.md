# Search steps against the cosimulated sequencer

The searched bench runs the search with the sequencer's RTL through d_cosim, then repeats its
decisions with the pins driven from sources, and the row search_agreement asks for the same code.
At tt the whole transient kept code 11 where the repeated steps kept code 10, and at ff_hot with
an earlier tap it kept code 4 where the steps kept 3. Both times the sequencer's run judged the
filter slower.

## Cause

The XSPICE bridges and d_cosim each delay an event by 1 ns unless told otherwise. STEP then
reached VCCD/2 2.6 ns after CLK did, where the kit's clock gate and flip-flop take under 1 ns, and
the repeated steps read CMP 299.5 ns after STEP. The sequencer's sample came 2.1 ns earlier in the
response, about 0.005 of the step or 0.7% of cutoff, and tt's code 11 lies 0.003 above the tap.

## Fix

- The bridges and the d_cosim model in bench/seq_rtl.inc take 0.1 ns, so an output reaches VCCD/2
  0.84 ns after CLK (a deck with the RTL alone and a 200 Ω clock source).
- bench/search_steps.inc reads CMP 299.2 ns after STEP crosses VCCD/2, which is the sequencer's
  sampling edge.
- The two codes now agree at tt, ss_cold and ff_hot.
