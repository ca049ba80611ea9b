# Sequencer netlist tied a net to ground

The first standard-cell netlist of the sequencer drove its tie-high output onto node 0. Yosys named
that net `_0_`, and the SPICE writer stripped the underscores, which left `0`, SPICE's ground.

Fix: scripts/netlist_spice.py keeps the underscores and puts `n` in front of any name that does not
begin with a letter.
