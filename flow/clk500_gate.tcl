# clk500 gate after synthesis

# Name the gate that drives clk500 after the divider, so that the SDC can define clk500 on it.
# asap7's reset flops give only QN, so synthesis leaves an inverter there. A buffer would not
# serve: the tree builder takes a net driven by a buffer for a built tree and skips it.
set driver [get_pins -of_objects [get_nets clk500] -filter direction==output]
set gate [get_cells -of_objects $driver]
if { [llength $driver] != 1 || ![get_property [get_lib_cells -of_objects $gate] is_inverter] } {
  error "clk500 gate: clk500 is not driven by an inverter after the divider"
}
puts "clk500 gate: [get_full_name $gate] ([get_name [get_lib_cells -of_objects $gate]])"
[[ord::get_db_block] findInst [get_full_name $gate]] rename clk500_gate
set_dont_touch [get_cells clk500_gate]

# Read the whole SDC now that its pins exist
read_sdc $::env(FLOW_SDC)
