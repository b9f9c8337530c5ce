# ============================================================================
# corner_sta.tcl  Routed slack at one corner
# ============================================================================

# Only the corner's own Liberty is loaded, so that no clock latency of the
# other corner leaks into the checks.
read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $::env(EMBRANGER_HOME)/flow/sar_ctrl.sdc
set_propagated_clock [all_clocks]

if {[file exists $::env(RESULTS_DIR)/6_final.spef]} {
  read_spef $::env(RESULTS_DIR)/6_final.spef
} else {
  puts "error: no 6_final.spef"
  exit 1
}

# ---------------------------------------------------------------- slack
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_slack_ns = [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
exit 0
