current_design predistort

# CLOCK
# 61.44 MHz, sixteen samples a chip
set clk_period 16.276
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS AND OUTPUTS
# Every input comes from a host register on clk. rst_n is asserted at any time but released
# on clk, so its recovery and removal are timed like the other inputs.
set host_inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay [expr {0.2 * $clk_period}] -clock clk $host_inputs
set_input_transition 0.2 [all_inputs]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
