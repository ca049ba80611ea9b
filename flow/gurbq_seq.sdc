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
# EN, BIAS_OK, CAL and RST_N change without regard to CLK: EN, BIAS_OK and CAL pass two-flop
# synchronizers, and RST_N and EN clear the registers asynchronously. Each gets a bound of one
# period instead of a setup or recovery check, so that an edge reaches every register within one
# clock, and no hold or removal check, which has no meaning without a launching clock.
set asynchronous_inputs [get_ports {EN BIAS_OK CAL RST_N}]
set_input_delay 0 -clock clk $asynchronous_inputs
set_max_delay 100 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# STATIC INPUTS
# TRIM and AUTO are set before the macro wakes and held: their paths through the code mapping to
# CODE get one period, which keeps them timed, and no hold check.
set static_inputs [get_ports {TRIM[*] AUTO}]
set_input_delay 0 -clock clk $static_inputs
set_false_path -hold -from $static_inputs

# COMPARATOR
# CMP is sampled once, N_STEP clocks after the step, and is launched by the analog search rather
# than by a register. It gets one period to the result register and no hold check.
set_input_delay 0 -clock clk [get_ports CMP]
set_false_path -hold -from [get_ports CMP]

# OUTPUTS TO THE ANALOG CORE
# RUN, READY, CODE and the search controls drive the clamps, the valid flag, the bias trim
# switches and the search select and comparator, which have no clock: they get the whole period
# and no hold check.
set core_outputs [get_ports {RUN READY CODE[*] SEARCH AZ1 AZ2 STEP}]
set_output_delay 0 -clock clk $core_outputs
set_false_path -hold -to $core_outputs
