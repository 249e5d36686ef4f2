current_design pll_ctrl

# CLOCKS
# Both clocks reach 100 MHz at most: the reference at its fastest and fb_clk, the ring divided
# down to the reference frequency.
set period 10.0
create_clock -name ref_clk -period $period [get_ports ref_clk]
create_clock -name fb_clk -period $period [get_ports fb_clk]
set_clock_uncertainty 0.25 [all_clocks]

# The domains share no phase. Every crossing goes through a two-flop synchroniser, and the count
# is read only after the fb_clk side has dropped busy, so no path between them is timed.
set_clock_groups -asynchronous -group ref_clk -group fb_clk

# PORTS
# fb_quad and duty_high are sampled asynchronously by synchronisers but are given the reference's
# budget so that their first flops stay timed.
set inputs [all_inputs -no_clocks]
set_input_delay [expr 0.2 * $period] -clock ref_clk $inputs
set_output_delay [expr 0.2 * $period] -clock ref_clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
