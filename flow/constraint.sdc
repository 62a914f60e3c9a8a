current_design refresh_sequencer

# CLOCK
set clock_period 125.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# rst_n, pd and bias_ok are asynchronous and each enters a two-stage synchroniser. They are still
# given a fifth of the period outside the block, so that the reset's release is timed as a
# recovery check and the first synchroniser stage as an ordinary path.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n pd bias_ok clk_lost}]
set_input_delay [expr {0.2 * $clock_period}] -clock clk [get_ports {rst_n pd bias_ok}]

# clk_lost comes from the clock watch while the clock is stopped, and reaches only refresh
# through one gate, so it is not timed against the clock.
set_false_path -from [get_ports clk_lost]

# OUTPUTS
# refresh and bypass drive the filter's phase inverters, ready the chip's logic.
set_load 0.02 [all_outputs]
set_output_delay [expr {0.2 * $clock_period}] -clock clk [all_outputs]
