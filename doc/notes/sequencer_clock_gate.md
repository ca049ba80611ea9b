# Sequencer lost its state in the transistor benches

The first standard-cell sequencer never raised RUN in the function bench, although its gate-level
Verilog passed. Two faults were found.

- Yosys mapped the clock gate to a latch and an and2_0, which drove all 14 register clocks. The slow
  clock edge let registers that switch early disturb the capture of the others, and the state
  register fell into a code with no state set. Fix: synthesis takes the kit's clock gate
  sky130_fd_sc_hd__dlclkp_4 (the RTL keeps a latch and an AND for simulation).
- At ngspice's default reltol of 1e-3, steps of about 2 ns across the cells' internal edges let
  registers flip on the falling clock edge, and the result changed with the bench's maximum step.
  Fix: the sign-off configuration sets reltol=1e-4 for every simulation. A standalone sequencer deck
  then gave the same RUN and READY times at 2 ns and 5 ns steps.
