# 40 MHz clock; the flops act on its falling edge through the clock gate
create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]
set_input_transition 0.1 [all_inputs]

# 5 % derate on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# en is asynchronous to clk. It clears the flops directly and reaches them otherwise only through
# the clock gate's latch and the two-flop synchroniser, so no timing path starts at it.
set_false_path -from [get_ports en]

# run gates the clock driver, so it must settle while clk is low, before the next rising edge
set_output_delay 2.5 -clock clk [get_ports {run ready}]
set_load 0.01 [get_ports {run ready}]

# The ripple counter's generated clocks are created once the clock tree is built (flow/post_cts.tcl),
# because the tree builder crashes on them. They sit on the buffers between the stages, which the
# flow would otherwise remove.
set_dont_touch [get_cells forward_*]
