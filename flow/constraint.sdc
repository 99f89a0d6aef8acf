# trim_sar at TRIM_CLK, 1 MHz
current_design trim_sar

set period 1000.0
create_clock -name trim_clk -period $period [get_ports clk]

# ports budgeted at a fifth of the period, as the top's inverters are
set io_delay [expr {$period * 0.2}]
set_input_delay $io_delay -clock trim_clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay $io_delay -clock trim_clk [all_outputs]
set_load 0.01 [all_outputs]
