current_design sar_trim

# CLOCK
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# INPUTS AND OUTPUTS
set io_delay [expr {$clk_period * 0.2}]
set_input_delay $io_delay -clock clk [get_ports {start cmp rst_n}]
set_output_delay $io_delay -clock clk [get_ports {code[*] done}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {start cmp rst_n}]
set_load 0.02 [all_outputs]

# Both are asynchronous to clk and reach only the flops of their own synchronisers
set_false_path -from [get_ports {cmp rst_n}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
