* Well junctions of the drawn sampler, on its labelled well nets
.subckt reith_sampler_wells vdd vss well_p well_n top_p top_n

* p-wells
* Each p-well (78.9 um2, 35.6 um round) meets its deep n-well with 30.0 fF at 1.35 V of
* reverse bias. The kit's pw2dn model for that junction stops ngspice's transient at clock
* edges with "timestep too small", so the kit's pw2nd diode stands in, its area chosen for
* the same capacitance at that bias.
xdwell_p well_p vdd sky130_fd_pr__diode_pw2nd_05v5 area=35.3 perim=35.63
xdwell_n well_n vdd sky130_fd_pr__diode_pw2nd_05v5 area=35.3 perim=35.63

* top-plate n-wells
* The kit has no n-well-to-substrate diode for ngspice, so ps2dn stands in for the n-well
* under the top-plate PMOS devices.
xdtopwell_p vss top_p sky130_fd_pr__model__parasitic__diode_ps2dn area=70.36 perim=33.59
xdtopwell_n vss top_n sky130_fd_pr__model__parasitic__diode_ps2dn area=70.36 perim=33.59

* deep n-wells with their n-well rings
xddnw_p vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=138.0 perim=47.07
xddnw_n vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=138.0 perim=47.07
.ends
