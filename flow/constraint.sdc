current_design trim_loader

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# derate at every corner
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# memory read port: the strobe leaves within 100 ns of the edge and the data
# follows 500 ns later, to be latched on the next edge
set_output_delay -clock clk -max [expr {$period - 100.0}] [get_ports nvm_read]
set_output_delay -clock clk -min 0.0 [get_ports nvm_read]
set_input_delay -clock clk -max 600.0 [get_ports {nvm_data[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {nvm_data[*]}]

# level shifters of the trim block, which take the code without a clock
set_output_delay -clock clk -max [expr {$period / 2}] [get_ports {trim[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {trim[*]}]

# rst_n comes from the reset comparator, asynchronous to clk. Its release is
# bounded to one period and has no removal check, because every register
# but the synchroniser stays idle until the synchroniser's second stage rises.
set_max_delay -ignore_clock_latency -from [get_ports rst_n] $period
set_false_path -hold -from [get_ports rst_n]
