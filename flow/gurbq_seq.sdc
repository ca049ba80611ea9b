# CLOCK
create_clock -name clk -period 100 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ELECTRICS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# ASYNCHRONOUS INPUTS
# EN, BIAS_OK and RST_N change without regard to CLK: EN and BIAS_OK pass two-flop synchronizers,
# and RST_N and EN clear the registers asynchronously. Each gets a bound of one period instead of
# a setup or recovery check, so that an edge reaches every register within one clock, and no hold
# or removal check, which has no meaning without a launching clock.
set asynchronous_inputs [get_ports {EN BIAS_OK RST_N}]
set_input_delay 0 -clock clk $asynchronous_inputs
set_max_delay 100 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# STATIC INPUTS
# TRIM is set before the macro wakes and held: its path through the code mapping to CODE gets
# one period, which keeps it timed, and no hold check.
set static_inputs [get_ports {TRIM[*]}]
set_input_delay 0 -clock clk $static_inputs
set_false_path -hold -from $static_inputs

# OUTPUTS TO THE ANALOG CORE
# RUN, READY and CODE drive the clamps, the valid flag and the bias trim switches, which have no
# clock: they get the whole period and no hold check.
set core_outputs [get_ports {RUN READY CODE[*]}]
set_output_delay 0 -clock clk $core_outputs
set_false_path -hold -to $core_outputs
