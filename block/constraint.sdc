# Period at the slow corner, fixed in doc/block_timing.rst (times in ns)
set period 200000
set io_fraction 0.2

create_clock -name clk -period $period [get_ports clk]

# ASYNCHRONOUS INPUTS
# The event and its enable pass through the two-register synchroniser.
set_false_path -from [get_ports {event_raw enable}]

# SYNCHRONOUS PORTS
# The word comes from, and the total goes to, registers on the same clock
# tree. The clock's insertion delay at 0.55 V is a large part of the period,
# so the port budgets are taken from the clock pin of one of our registers
# and not from the ideal clock at the port.
set reference [lindex [all_registers -clock_pins] 0]
set synchronous [get_ports {word[*] rst_n}]
set_input_delay [expr {$period * $io_fraction}] -clock clk -reference_pin $reference $synchronous
set_output_delay [expr {$period * $io_fraction}] -clock clk -reference_pin $reference [all_outputs]

# DRIVERS AND LOADS
# The drivers' own input edges and the clock's edge at the port are 10 us,
# inside the kit's tables at this corner.
set edge 10000
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X -input_transition_rise $edge \
    -input_transition_fall $edge [delete_from_list [all_inputs] [get_ports clk]]
set_input_transition $edge [get_ports clk]
set_load 0.005 [all_outputs]
