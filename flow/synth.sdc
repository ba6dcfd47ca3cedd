# Synthesis clock

# Only clk2g exists before the flow places the clk500 gate.
create_clock -name clk2g -period 500 [get_ports clk2g]
