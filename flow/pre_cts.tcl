# The ungated clk net feeds only the clock gate's inverter and the reset release latch. A tree on
# it would toggle in power-down, so the tree is built on the gated clock alone.
set_cts_config -skip_nets {clk}
