# 50 MHz sample clock
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# D is valid from 2 ns after the rising edge until the next one
set_input_delay -clock clk -max 2.0 [get_ports {d[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {d[*]}]
set_input_delay -clock clk -max 4.0 [get_ports {start reset_n}]
set_input_delay -clock clk -min 0.0 [get_ports {start reset_n}]
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
