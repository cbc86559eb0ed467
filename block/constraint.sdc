# Period at the slow corner, fixed in doc/block_timing.rst (times in ns)
set period 200000
set io_fraction 0.2

create_clock -name clk -period $period [get_ports clk]

set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay [expr {$period * $io_fraction}] -clock clk $inputs
set_output_delay [expr {$period * $io_fraction}] -clock clk [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X $inputs
set_load 0.005 [all_outputs]
