read_db $env(RESULTS_DIR)/6_final.odb
read_liberty $env(LIBERTY)
read_sdc $env(SDC)
read_spef $env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# An endpoint left out would read as slack to spare.
if {![check_setup -verbose -unconstrained_endpoints]} {
    error "constraints leave endpoints or clocks out"
}
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3
puts "setup_slack_ns = [format %.3f [worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [worst_slack -min]]"
