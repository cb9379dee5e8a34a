* REITH track-and-hold macro, top level
.include reith_clkgen.spice
.include reith_sampler.spice
.include reith_buffer.spice
.include reith_bias.spice

.subckt reith_top vdd vss inp inn outp outn clk en vref

* blocks; run follows en until the controller is placed
xclkgen vdd vss clk en phi1 phi1_b phi2 phi2_b reith_clkgen
xsampler vdd vss inp inn hold_p hold_n phi1 phi1_b phi2 phi2_b reith_sampler
xbuffer vdd vss hold_p hold_n inp inn outp outn vref en ibias reith_buffer
xbias vdd vss en ibias reith_bias

* estimated wire loads
* hold nodes: about 150 um of metal 2 from the hold capacitors to the follower gates
cwire_hold_p hold_p vss 20f
cwire_hold_n hold_n vss 20f
* boosted gates: about 60 um of metal 1 from the bootstrap capacitors to the switch gates
cwire_gate_p xsampler.gate_p vss 10f
cwire_gate_n xsampler.gate_n vss 10f
* phase lines: about 250 um of metal 2 from the driver to both sides of the sampler
cwire_phi1 phi1 vss 30f
cwire_phi1_b phi1_b vss 30f
cwire_phi2 phi2 vss 30f
cwire_phi2_b phi2_b vss 30f
.ends
