# ==============================================================================
# wake_sequencer.sdc   constraints of the wake-up sequencer
# ==============================================================================

current_design wake_sequencer

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period 1000 [get_ports {inputs[4]}]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

# en, fast, low and bias_ok have no relation to clk, and the sequencer
# synchronises them itself. Their paths, resets included, are bounded to 50 ns
# instead of being timed against an edge, and have no hold or removal check,
# because an input that misses one edge is taken at the next.
set asynchronous [get_ports {inputs[3] inputs[2] inputs[1] inputs[0]}]
set_max_delay 50 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# The outputs drive level-sensitive switches and the bias generator, and
# nothing outside samples them on clk, so they get the same bound.
set_max_delay 50 -ignore_clock_latency -to [all_outputs]
