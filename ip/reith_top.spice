* REITH track-and-hold macro, top level
.include reith_clkgen.spice
.include reith_sampler.spice
.include reith_buffer.spice
.include reith_bias.spice
* reith_ctrl comes from the deck: the Icarus view (benches/ctrl_cosim.spice) in the long decks, or
* the kit's cells (reith_ctrl.spice) where the controller's own transistors count

.subckt reith_top vdd vss inp inn outp outn clk en vref ready

* blocks
xctrl vdd vss clk en run ready reith_ctrl
xclkgen vdd vss clk run phi1 phi1_b phi2 phi2_b reith_clkgen
xsampler vdd vss inp inn hold_p hold_n phi1 phi1_b phi2 phi2_b reith_sampler
xbuffer vdd vss hold_p hold_n inp inn outp outn vref en ibias reith_buffer
xbias vdd vss en ibias reith_bias

* sampler well junctions, with the drawn wells' areas and perimeters
* Each p-well (78.9 um2, 35.6 um round) meets its deep n-well with 30.0 fF at 1.35 V of
* reverse bias. The kit's pw2dn model for that junction stops ngspice's transient at clock
* edges with "timestep too small", so the kit's pw2nd diode stands in, its area chosen for
* the same capacitance at that bias.
xdwell_p xsampler.well_p vdd sky130_fd_pr__diode_pw2nd_05v5 area=35.3 perim=35.63
xdwell_n xsampler.well_n vdd sky130_fd_pr__diode_pw2nd_05v5 area=35.3 perim=35.63
* The kit has no n-well-to-substrate diode for ngspice, so ps2dn stands in for the n-well
* under the top-plate PMOS devices.
xdtopwell_p vss xsampler.top_p sky130_fd_pr__model__parasitic__diode_ps2dn area=70.36 perim=33.59
xdtopwell_n vss xsampler.top_n sky130_fd_pr__model__parasitic__diode_ps2dn area=70.36 perim=33.59
* deep n-well with its n-well ring
xddnw_p vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=138.0 perim=47.07
xddnw_n vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=138.0 perim=47.07

* estimated wire loads
* hold nodes: about 120 um of metal 2 from the sampler's hold pins to the follower gates, the
* 150 um first estimated from the capacitors less the part now drawn and extracted in the sampler
cwire_hold_p hold_p vss 16f
cwire_hold_n hold_n vss 16f
* run: about 80 um of metal 2 from the controller to the clock driver
cwire_run run vss 10f
* phase lines: about 250 um of metal 2 from the driver to both sides of the sampler
cwire_phi1 phi1 vss 30f
cwire_phi1_b phi1_b vss 30f
cwire_phi2 phi2 vss 30f
cwire_phi2_b phi2_b vss 30f
.ends
