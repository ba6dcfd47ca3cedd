# Routed rx_top timed at one corner

set corner $::env(FLOW_CORNER)
set out $::env(FLOW_OUT)

# Load the routed design with this corner's Liberty alone
foreach lib $::env(FLOW_LIBS) {
  read_liberty $lib
}
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Extract the routed parasitics
source $::env(FLOW_RC_TCL)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $out/$corner.spef
read_spef $out/$corner.spef

# Check that Liberty and the SDC speak ps
set picosecond [sta::time_sta_ui 1e-12]
if { abs($picosecond - 1.0) > 1e-6 } {
  error "time unit is not 1 ps (1 ps reads $picosecond)"
}

# Write the worst slacks, and the paths behind them
set figures [open $out/$corner.figures w]
puts $figures "setup_slack_ps = [format %.2f [worst_slack -max]]"
puts $figures "hold_slack_ps = [format %.2f [worst_slack -min]]"
close $figures
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {fanout cap slew} \
  -digits 1 > $out/${corner}_setup.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {fanout cap slew} \
  -digits 1 > $out/${corner}_hold.rpt
check_setup -verbose > $out/${corner}_check_setup.rpt

# Write the constraints as the timer holds them, derates included
write_sdc -no_timestamp $out/$corner.sdc

# Count instances by master
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  dict incr masters "[$master getName] [$master getType]"
}
set table [open $out/$corner.cells w]
dict for {master count} $masters {
  puts $table "master $master $count"
}
close $table
