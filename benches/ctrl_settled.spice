* reith_ctrl in its settled state, for the noise deck's operating point
* A DC operating point cannot decide the state of the controller's flops, which hold either value
* while clk stands still, and Icarus cannot be restarted for a second analysis in one ngspice run.
* This view gives the state that every wake-up ends in (run and ready high while en is high)
* through the same kit output buffers as the Icarus view.
.subckt reith_ctrl vdd vss clk en run ready
xrunbuf en vss vss vdd vdd run sky130_fd_sc_hd__buf_2
xreadybuf en vss vss vdd vdd ready sky130_fd_sc_hd__buf_2
.ends
