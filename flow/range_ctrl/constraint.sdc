current_design range_ctrl

# CLOCK
# 30.72 MHz, eight times the 3.84 Mcps chip rate
set clk_period 32.552
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS AND OUTPUTS
# range_hi and en_req come from the host without a clock and enter two-flop synchronisers.
# rst_n is asserted asynchronously and released through a synchroniser of its own.
set_false_path -from [get_ports {range_hi en_req rst_n}]

set_input_transition 0.2 [all_inputs]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
