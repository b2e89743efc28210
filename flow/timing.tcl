# ============================================================================
# timing.tcl  --  routed trim logic timed at the slow and fast corners
# ============================================================================

read_db $::env(ROUTED_ODB)

# ---------------------------------------------------------------- corners
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_sdc $::env(TIMING_SDC)

# ---------------------------------------------------------------- parasitics
# The kit ships one set of extraction rules, so both corners take the same
# wires and differ only in their cells.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(TIMING_SPEF)
read_spef -corner slow $::env(TIMING_SPEF)
read_spef -corner fast $::env(TIMING_SPEF)

# ---------------------------------------------------------------- 5 % derate
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ---------------------------------------------------------------- reports
report_checks -path_delay max -corner slow -fields {slew cap fanout} -digits 4
report_checks -path_delay min -corner fast -fields {slew cap fanout} -digits 4
check_setup -verbose -unconstrained_endpoints

# ---------------------------------------------------------------- figures
proc worst_slack_ns {scene min_max} {
    format %.4f [expr {[sta::worst_slack_scene [sta::find_scene $scene] $min_max] * 1e9}]
}
puts "setup_slack_ns = [worst_slack_ns slow max]"
puts "hold_slack_ns = [worst_slack_ns fast min]"
