# ripple counter
# Each counter stage, and then the flop that sees the count wrap, is clocked through an inverter by
# the stage before it, at half its rate, so stage k rises on every 2^k-th falling edge of clk. The
# clocks name the clk port as their source and pick its falling edges, because OpenSTA stalls on a
# generated clock whose source is a pin inside the design.
create_generated_clock -name stage_1 -source [get_ports clk] -edges {2 4 6} [get_pins forward_0/Y]
create_generated_clock -name stage_2 -source [get_ports clk] -edges {2 6 10} [get_pins forward_1/Y]
create_generated_clock -name stage_3 -source [get_ports clk] -edges {2 10 18} [get_pins forward_2/Y]
create_generated_clock -name stage_4 -source [get_ports clk] -edges {2 18 34} [get_pins forward_3/Y]
create_generated_clock -name wrap -source [get_ports clk] -edges {2 34 66} [get_pins forward_4/Y]
set_propagated_clock [get_clocks {stage_* wrap}]
