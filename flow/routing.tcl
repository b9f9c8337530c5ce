# ============================================================================
# routing.tcl  Routing DRC, antenna and unrouted nets of the result
# ============================================================================

read_db $::env(RESULTS_DIR)/6_final.odb

# ---------------------------------------------------------------- DRC
# The detailed router writes one "violation type" entry a marker, and an
# empty report when it leaves none.
set report $::env(REPORTS_DIR)/5_route_drc.rpt
if {![file exists $report]} {
  puts "error: no $report"
  exit 1
}
set channel [open $report]
set drc [regexp -all -line {^\s*violation type:} [read $channel]]
close $channel

# ---------------------------------------------------------------- antenna
set antenna [check_antennas]

# ---------------------------------------------------------------- unrouted
set unrouted 0
set signal_nets 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  incr signal_nets
  if {[$net getWire] == "NULL"} { incr unrouted }
}

puts "signal_nets = $signal_nets"
puts "drc_markers = $drc"
puts "antenna_nets = $antenna"
puts "unrouted_nets = $unrouted"
exit 0
