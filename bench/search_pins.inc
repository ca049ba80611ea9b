* SEARCH PINS
* hold_search = 1 runs one step of the search in a transient: both comparator stages start in
* auto-zero at the low level, release 100 ns apart, and the step follows 100 ns later. The
* sequencer makes the same edges from CLK. With hold_search = 0 the search is off.
.param hold_search = 0
.param search_level = {hold_search * vccd_run}
VSEARCH search_src 0 {search_level}
VAZ1 az1_src 0 PWL(0 {search_level} 100n {search_level} 101n 0)
VAZ2 az2_src 0 PWL(0 {search_level} 200n {search_level} 201n 0)
VSTEP step_src 0 PWL(0 0 300n 0 301n {search_level})
