current_design swd_serialiser

set clk_period 2.0
set io_share 0.2

create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay [expr {$clk_period * $io_share}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {$clk_period * $io_share}] -clock clk [all_outputs]

# Each lane output drives a short line to its load
set_load 0.02 [all_outputs]
