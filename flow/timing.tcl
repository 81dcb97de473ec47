# Corner timing of the routed sequencer
source $::env(SCRIPTS_DIR)/util.tcl

# Load the routed design at both corners
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# Write the worst paths of each corner
set report $::env(REPORTS_DIR)/6_corner_timing.rpt
set channel [open $report w]
puts $channel "Corner timing of $::env(DESIGN_NAME), corners: $::env(CORNERS)"
close $channel
check_setup -verbose >> $report
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -path_delay $delay -corner $corner -format full_clock_expanded -digits 3 >> $report
  }
}
puts "corner timing written to $report"
