# Time of a sign-off

The spec stage of `signoff run signoff/gurbq.toml` is most of CI's time. We sum its CPU seconds
from the run folders under build/signoff/gurbq/spec/: for a deck, run.log's modification time less
run.sp's, one single-threaded ngspice run each, and for the command benches (model, supply) the same
for each deck that they write. The flow and logic commands run no ngspice and are left out.

## Runs

- Before: `signoff run signoff/gurbq.toml --only spec -j 8` on commit 93199b7, on the 8-core
  machine that runs CI. The spec stage took 2,040 s and its decks 15,482 CPU-seconds (14,941 without
  the model bench's decks). An earlier clean-clone run of the same commit had recorded 1,410 s and
  10,500 CPU-seconds by the second count.
- After: `.ci/run` on a clean clone of commit db43d17 with an empty HOME, on the same machine: rc 0
  in 23.8 minutes, the spec stage 894 s, the faults 342 s, and 6,408 CPU-seconds over every deck,
  command benches included (6,078 without the model bench's decks, the count of the first run).
  The run of 546877e, before the mismatch row dropped its second macro, gave 6,775.
- Three later clean-clone runs of `.ci/run` ran the same benches: b07454c 6,309 CPU-seconds (spec
  stage 856 s), 32837f1 5,948 (809 s) and 1e0c444 6,877 (953 s). Only the psrr deck's default-zero
  input offset changed among them.
- A clean-clone `.ci/run` of 4060dd5, which changed documents only, on another 8-core host: rc 0 in
  37.0 minutes, the spec stage 1,473 s, the faults 541 s, and 10,783 CPU-seconds by the same count,
  with the same verdicts. That host is slower per deck. The ready_ramp100 deck at tt took 245 s
  there alone (`signoff sim signoff/gurbq.toml ready_ramp100 --corner tt`, 0.36196 mV as before)
  and 319 s in the run, against 139 s a corner in the run of db43d17. Sums are therefore compared
  only between runs on the same host.

The sum moves by up to 8% from run to run with the order in which signoff starts the benches and
the load that they share, and a single bench by up to half (ready_ramp100 417 to 620 s), so a
bench's figure below is good to that. The four runs of the same benches average 6,386
CPU-seconds, and one of the four lies above 6,500. The largest decks left are the search benches,
whose step stays as it is, and the standard-cell sequencer's.

| Bench | Before (93199b7) | After (db43d17) |
|---|---|---|
| ready_ramp100 | 2409 | 417 |
| supply | 1946 | 694 |
| ac (and ac_mismatch after) | 1788 | 203 + 236 |
| searched_die | 1445 | 1352 |
| startup | 1175 | 295 |
| function | 792 | 241 |
| trimmed | 763 | 438 |
| searched | 686 | 611 |
| ready_dip | 678 | 143 |
| ready_ramp20 | 575 | 119 |
| model | 541 | 330 |
| vcm_high | 484 | 85 |
| vcm_low | 437 | 91 |
| wakeup | 404 | 141 |
| supply_loss | 399 | 100 |
| searched_window | 310 | 300 |
| thd | 168 | 206 |
| stability | 162 | 106 |
| drift | 155 | 114 |
| offset | 81 | 86 |
| search | 46 | 44 |
| noise | 38 | 27 |
| psrr | | 29 |
| Sum | 15,482 | 6,408 |

## What changed

- The corner's trim search bisects the pin codes (bench/trim_search.inc). Codes 3 and 4 give the
  ladder's direction and two more sweeps close the bracket around the target, four AC sweeps in
  place of eight, and both ends of the bracket are measured, so the code is the one that all eight
  sweeps would give.
- Every transient bench that needed the corner's code held a second, unpowered macro only to
  search it in AC, which doubled the circuit that each transient solved. The bench's own macro is
  now held awake for the search, with the sequencer's outputs taken over by sources through 1 Ω
  (bench/search_hold.inc), at 1.8 V, 27 C and VIN at VCM, and the transient then runs on the
  corner's supplies. The ac bench does the same. Its mismatch row moved to ac_mismatch, which turns
  the kit's mismatch switch off on its own die for the search and back on for the cutoff, and gets
  the nominal die's cutoffs to the sixth digit with every sample's draws kept.
- The supply bench is a command (bench/supply.py). The macro runs with the sequencer's RTL, and
  the standard-cell sequencer runs alone, for 5.3 µs in place of the macro's 8.5 µs, through the
  same states, asleep with the clock running and awake after READY with the count stopped. Its VCCD
  current is added to the macro's. The cells' deck is still the largest single deck of the stage,
  about 310 s a corner, because the flip-flops' edges set its step.
- The supply ramps and the dip take a largest step of 20 ns in place of 5 ns, and the supply-loss
  bench 10 ns in place of 2 ns. The clock's edges and the sequencer's outputs still set the step
  wherever the logic moves, so the ramp of 100 µs solves 26,600 points in place of 37,300. The
  search benches (searched, searched_die, searched_window) keep their steps, because their
  nominal dies clear the search's tap by only 0.002 to 0.003 of the step.

## Figures

Every row of the run of db43d17 equals that of 93199b7 to the digits that signoff prints, with
these exceptions:

| Row | Where | 93199b7 | db43d17 | Cause |
|---|---|---|---|---|
| bias_ok_vdda_absent | tt | 0.003 µV | −2.5 µV | supply-loss step |
| bias_ok_without_vdda | ff_hot | 0.09 µV | 1.0 µV | supply-loss step |
| ready_hold_ramp20 | ss_cold | 9.081 µV | 9.109 µV | ramp step |
| sleep_vccd_absent, sleep_without_vccd | ss_cold | 1.819, 3.145 nA | 1.815, 3.139 nA | supply-loss step |
| sleep_current | ff_hot | 0.50803 µA | 0.50780 µA | cells' own deck |
| ready_hold_ramp100 | tt | 0.36206 mV | 0.36196 mV | ramp step |
| active_current | tt | 38.539 µA | 38.540 µA | cells' own deck |

The two BIAS_OK figures sit at 0 V, where ngspice's truncation tolerance is trtol times vntol, 7 µV,
so both runs read the same node within it. The others move by at most 0.3% of a figure that lies
far inside its limit. The psrr row is new.
