# Each corner is timed in a session of its own, as sign-off does: with both corners in one
# session, OpenSTA can mix their clock latencies.
set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb
foreach lib $::env(FLOW_LIBERTY) {
  read_liberty $lib
}
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1

# CHECKS
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# FIGURES
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
puts "endpoints = [llength [sta::endpoints]]"
