# Floorplanned rx_top timed at one corner

set corner $::env(FLOW_CORNER)

# Load the floorplan with this corner's Liberty alone
foreach lib $::env(FLOW_LIBS) {
  read_liberty $lib
}
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
source $::env(FLOW_RC_TCL)
estimate_parasitics -placement

# Check that Liberty and the SDC speak ps
set picosecond [sta::time_sta_ui 1e-12]
if { abs($picosecond - 1.0) > 1e-6 } {
  error "time unit is not 1 ps (1 ps reads $picosecond)"
}

# Write the worst slacks and the worst paths
set figures [open $::env(FLOW_OUT)/$corner.figures w]
puts $figures "setup_slack_ps = [format %.2f [worst_slack -max]]"
puts $figures "hold_slack_ps = [format %.2f [worst_slack -min]]"
close $figures
report_checks -path_delay min_max -format full_clock_expanded -digits 1 > $::env(FLOW_OUT)/${corner}_paths.rpt
