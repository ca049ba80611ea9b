# Standard-cell sequencer with the search

The first RTL of the search synthesized to 227 cells with 45 flip-flops, against 60 cells and 13
flip-flops before. Yosys recoded its nine states one-hot, the trial bit took five flip-flops of its
own, and each phase had its own count compare. The function bench, which simulated the
standard-cell netlist at transistor level beside the macro, took 470 s for the first 4 µs against
154 s with the old netlist, so its 16 µs run would have taken about 30 minutes at each corner.

## Fix

- The state register carries the registered outputs (STEP, AZ2, AZ1, SEARCH, RUN) as five of its
  six bits and keeps its binary encoding, the trial bit is the lowest set bit of the trial code,
  one counter runs through every phase, and the EN synchronizer is folded into the BIAS_OK one,
  which EN holds in reset. The netlist is 138 cells with 30 flip-flops. A lockstep Icarus run of
  400,169 clocks with random inputs matched the RTL before the rework at every output change.
- The function and wake-up benches run the RTL through d_cosim, as the VCM and READY benches
  already did. The supply bench keeps the standard-cell netlist, so that the VCCD current includes
  the cells' own, and its windows moved 2 µs earlier, which shortens its run from 12 to 8.5 µs.
- With the RTL the wake-up at tt reads 1.762 µs, as with the netlist (1.76 µs), and the 4 MHz tone
  28.0 dB, as before.
