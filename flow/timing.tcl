# CORNERS
define_corners slow fast
read_liberty -corner slow $env(SLOW_LIB_FILES)
read_liberty -corner fast $env(FAST_LIB_FILES)

# ROUTED LAYOUT
read_db $env(ROUTED_DB)
read_sdc $env(FLOW_SDC)
read_spef $env(ROUTED_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# REPORTS
check_setup -unconstrained_endpoints -no_clock -loops -generated_clocks
foreach corner {slow fast} {
  foreach delay {max min} {
    puts "$corner $delay"
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4
  }
}
