# rx_top timing constraints (ps, fF)

# Clocks
create_clock -name clk2g -period 500 [get_ports clk2g]

# Take clk500 from the gate after the divider, because the tree builder crashes on a
# generated clock at the divider's own output. The divider counts on clk2g's falling
# edge, so clk500 rises on master edge 2 and falls on edge 6.
create_generated_clock -name clk500 -source [get_ports clk2g] -edges {2 6 10} \
    [get_pins clk500_gate/Y]

# Derate every cell and net delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs from a small buffer of the threshold in use, and load the outputs
set input_buffer [get_name [lindex [get_lib_cells BUFx2_ASAP7_75t_*] 0]]
set_driving_cell -lib_cell $input_buffer -pin Y [all_inputs]
set_load 2 [all_outputs]

# Time the demultiplexer words from clk2g's falling edge, on which the demultiplexers launch.
# Their outputs change 184 to 193 ps after it at ss and 89 to 92 ps after it at ff
# (runs/netlists.md, word timing: benches/demux_timing.sp on the netlists of d20bd22).
set lane_inputs [get_ports {data_in[*] hi_in[*] err_in[*] zero_in[*]}]
set_input_delay -clock clk2g -clock_fall -max 193 $lane_inputs
set_input_delay -clock clk2g -clock_fall -min 89 $lane_inputs

# Time the register port against clk500 as it leaves the block, since the host runs on it
set host_inputs [get_ports {reg_write reg_addr[*] reg_wdata[*]}]
set_input_delay -clock clk500 -reference_pin [get_ports clk500] -max 1000 $host_inputs
set_input_delay -clock clk500 -reference_pin [get_ports clk500] -min 100 $host_inputs

# Give the register read data and the static codes half a clk500 period outside
set code_outputs [get_ports {reg_rdata[*] pi_gray[*] d_code[*] e_code[*] trim_* ctle_pk[*] ctle_cal state[*]}]
set_output_delay -clock clk500 -max 1000 $code_outputs
set_output_delay -clock clk500 -min 0 $code_outputs

# Cut the asynchronous reset, which reset_sync releases on clk2g
set_false_path -from [get_ports rst_n]
