# phomap_ctrl constraints

# Clock and derates
create_clock -name clk -period 100 -waveform {0 50} [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# System inputs
set system_inputs [get_ports {rst_n req_valid req_row[*] req_write req_data[*] refresh_req}]
set_input_delay -max 20 -clock clk $system_inputs
set_input_delay -min 0 -clock clk $system_inputs

# Macro read data, valid at most 8 ns after the rising edge
set_input_delay -max 8 -clock clk [get_ports {q[*]}]
set_input_delay -min 0 -clock clk [get_ports {q[*]}]

# System outputs
set system_outputs [get_ports {rd_data[*] rd_valid req_ready}]
set_output_delay -max 20 -clock clk $system_outputs
set_output_delay -min 0 -clock clk $system_outputs

# Read phase outputs, launched on the falling edge
# The macro holds them 1.5 ns past the falling edge and needs them 10 ns before the rising edge.
set read_outputs [get_ports {rsel[*] re}]
set_output_delay -max 10 -clock clk $read_outputs
set_output_delay -min -1.5 -clock clk -clock_fall -add_delay $read_outputs

# Write phase outputs, launched on the rising edge
# The macro holds them 1.5 ns past the rising edge and needs them 10 ns before the falling edge.
set write_outputs [get_ports {wsel[*] wb d[*]}]
set_output_delay -max 10 -clock clk -clock_fall $write_outputs
set_output_delay -min -1.5 -clock clk -add_delay $write_outputs
