* REITH track-and-hold macro, top level
.include reith_clkgen.spice
.include reith_sampler.spice
.include reith_sampler_wells.spice
.include reith_buffer.spice
.include reith_bias.spice
* reith_ctrl comes from the deck: the Icarus view (benches/ctrl_cosim.spice) in the long decks, or
* the kit's cells (reith_ctrl.spice) where the controller's own transistors count

.subckt reith_top vdd vss inp inn outp outn clk en vref ready

* blocks
xctrl vdd vss clk en run ready reith_ctrl
xclkgen vdd vss clk run phi1 phi1_b phi2 reith_clkgen
xsampler vdd vss inp inn hold_p hold_n phi1 phi1_b phi2 reith_sampler
xbuffer vdd vss hold_p hold_n inp inn outp outn vref en ibias reith_buffer
xbias vdd vss en ibias reith_bias

* sampler well junctions, with the drawn wells' areas and perimeters
xwells vdd vss xsampler.well_p xsampler.well_n xsampler.top_p xsampler.top_n reith_sampler_wells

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
.ends
