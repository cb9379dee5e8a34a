# ripple counter
# Each counter stage after the first, and then the flop that sees the count wrap, is clocked through
# a buffer by the stage before it, and stage k toggles on every 2^(k+1)-th falling edge of clk. The
# clocks name the clk port as their source and pick its falling edges, because OpenSTA stalls on a
# generated clock whose source is a pin inside the design.
create_generated_clock -name stage_0 -source [get_ports clk] -edges {2 4 6} [get_pins forward_0/X]
create_generated_clock -name stage_1 -source [get_ports clk] -edges {4 8 12} [get_pins forward_1/X]
create_generated_clock -name stage_2 -source [get_ports clk] -edges {8 16 24} [get_pins forward_2/X]
create_generated_clock -name stage_3 -source [get_ports clk] -edges {16 32 48} [get_pins forward_3/X]
create_generated_clock -name stage_4 -source [get_ports clk] -edges {32 64 96} [get_pins forward_4/X]
set_propagated_clock [get_clocks {stage_*}]
