* reith_ctrl for the whole-circuit decks: the flow's gate netlist in Icarus through d_cosim
* The kit's cells at transistor level make every time step of the macro about five times dearer, so
* the logic runs as the kit's functional Verilog cells. build/ctrl/reith_ctrl.vvp is compiled from
* ip/reith_ctrl.spice by `make ctrl`. Icarus cannot be restarted within one ngspice run, so a deck
* that holds this view runs exactly one analysis.

* XSPICE lowers trtol to 1 wherever an A device is present, which took 55 % more time points in the
* wakeup deck. The analog part keeps the default of 7, with which every row was measured before.
.option xtrtol=7

.subckt reith_ctrl vdd vss clk en run ready

* inputs switch at half the supply
.model ctrl_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2})
aenter [clk en] [clk_logic en_logic] ctrl_in

.model ctrl_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/reith_ctrl.vvp"]
alogic [clk_logic en_logic] [run_logic ready_logic] ctrl_gates

* 0.1 ns edges, where the bridges' default is 1 ns
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)
* one bridge an output, because a bridge's branch currents share its name in the raw file
aleaverun [run_logic] [run_drive] ctrl_out
aleaveready [ready_logic] [ready_drive] ctrl_out
* The bridge is an ideal source, which stopped the stress deck's transient with "timestep too small"
* at run's first edge; 50 ohm, as the benches' logic drivers, gives it a source impedance.
rrun run_drive run_gate 50
rready ready_drive ready_gate 50

* run and ready leave through kit buffers at transistor level, so the clock driver sees a real gate
xrunbuf run_gate vss vss vdd vdd run sky130_fd_sc_hd__buf_2
xreadybuf ready_gate vss vss vdd vdd ready sky130_fd_sc_hd__buf_2
.ends
