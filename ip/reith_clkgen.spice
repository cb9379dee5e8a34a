* Non-overlapping track and hold phases for the REITH sampler
.subckt reith_clkgen vdd vss clk run phi1 phi1_b phi2

* Small fast nodes carry about 9 fF of damping, which holds the Miller bump from
* the next gate's input edge, otherwise 60 to 90 mV past a rail at ss and -40 C.
* Inside the gap the damping is NMOS gate capacitance rather than MIM, because the
* MIM's high cap corner falls on the slow corners and stretched the slowest gap
* from 0.58 to 0.65 ns. The drawn wiring adds 15 to 30 fF a net, so the stages from
* clk to phi1 are wider than first drawn up (the input NAND's pull-ups three times, the
* rest twice), with which phi1 fell 5.2 ns after clk at slow_cold once drawn. The MIMs
* on input_stack, clk_b, clk_buf and track grew with them.

* clock input, gated by run
* The first gate is the NAND with run, so nothing inside the driver follows clk in
* power-down. clk sits at the bottom of the stack: while run is low the stack node
* is grounded whenever clk is high, and when run falls with clk low it is left near
* vdd - Vth. The MIM holds the clk feedthrough on it, and the stack keeps its first
* widths, because at twice them the feedthrough left xinn1 45 mV from the overstress
* limit at fast_hot.
xinp1 clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xinp2 clk_b run vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xinn1 clk_b run input_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinn2 input_stack clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* run comes from a kit buffer whose output its own input edge kicks 60 to 75 mV past a
* rail, which took xinp2 to 25 mV of the overstress limit at slow_cold. 20 fF holds it.
xc_run run vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_input_stack input_stack vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc_clk_b clk_b vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xbufp clk_buf clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xbufn clk_buf clk_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xc_clk_buf clk_buf vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xtrackbp track_b clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrackbn track_b clk_buf vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xc_track_b track_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtrackp track track_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrackn track track_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_track track vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* track phase
* The NAND watches the hold driver's input (hold_slow), so the two phase drivers'
* delays cancel in the gap. In each NAND the input that falls first is at the
* bottom of the stack, which keeps the stack node from floating when it falls.
xnand1p1 track_nand hold_slow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand1p2 track_nand track vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand1n1 track_nand hold_slow track_stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnand1n2 track_stack track vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Only the weakening pull-up holds track_nand when hold_slow rises, so undamped it
* ran 77 mV over vdd at slow_cold.
xc_track_nand vss track_nand vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1.5 um pull-up against the damping keeps the turn-on edge, and so the gap, short
xdel1ap track_delay track_nand vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdel1an track_delay track_nand vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Also slows the fall of track_delay, which otherwise kicks track_starve below vss
* through the gate of xdel1bn and puts up to vdd + 85 mV across xdel1br at fast_hot.
xc_track_delay vss track_delay vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdel1bp track_slow track_delay vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdel1bn track_slow track_delay track_starve vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* Starving resistor with its gate on vdd sets the gap on the turn-on edge. Its delay
* spreads about 1.6:1 from ss, 125 C, 1.62 V to fast_hot against 2.2 to 2.9:1 for the
* short-channel gates, so it carries most of the gap. The width sets the slowest gap
* near 0.58 ns.
xdel1br track_starve vdd vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=1.2 ad=0.319 as=0.319 pd=2.78 ps=2.78
xdrv1p phi1 track_slow vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrv1n phi1 track_slow vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold phase
* The hold NAND starts from phi1_b, which discharges the switch gates, so phi2 waits
* for the discharge through the starved stage below. phi1_b falls after track_b as
* track starts, so it takes the top of the stack.
xnand2p1 hold_nand phi1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand2p2 hold_nand track_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand2n1 hold_nand phi1_b hold_stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnand2n2 hold_stack track_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xc_hold_nand vss hold_nand vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdel2ap hold_delay hold_nand vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdel2an hold_delay hold_nand vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_hold_delay vss hold_delay vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* phi1_b's fast edge drops hold_nand faster than track_slow did, which kicked hold_delay
* to -51 mV at slow_cold. The NMOS above is depleted there, and this PMOS is inverted.
xc_hold_delay_low vdd hold_delay vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdel2bp hold_slow hold_delay vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdel2bn hold_slow hold_delay hold_starve vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* Sets the time from phi1_b to phi2, which must cover the gate discharge (100 to 160 ps
* after phi1_b) with margin. At 2 um phi2 rises at least 181 ps after the later gate has
* passed its input + 0.5 V at every corner and crossing, and 215 ps at ss, -40 C, 1.98 V.
xdel2br hold_starve vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv2p phi2 hold_slow vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrv2n phi2 hold_slow vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phi1_b
* phi1_b falls before phi1 rises and rises after phi1 falls, so the sampler never
* sees both high. track_early leads phi1 by the starved stage's delay.
xearlyp track_early track_delay vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.5 um pull-down against the damping MIM keeps phi1_b falling ahead of phi1
xearlyn track_early track_delay vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xc_track_early track_early vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* 3.25 um, not 4, so that the rise of phi1_off kicks phi1_b_nand less through the NAND
xphi1offp phi1_off phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
xphi1offn phi1_off phi1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 20 fF here and on phi1_b_nand, because the wide gates that drive them couple the
* most charge from their inputs' edges
xc_phi1_off phi1_off vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xnand3p1 phi1_b_nand phi1_off vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnand3p2 phi1_b_nand track_early vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnand3n1 phi1_b_nand phi1_off phi1_b_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand3n2 phi1_b_stack track_early vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc_phi1_b_nand phi1_b_nand vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xdrv1bp phi1_b phi1_b_nand vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Holds phi1_b against the falling phi1 in the sampler, which took it to -22 mV while
* phi1_b_nand was kicked high, and adds gate damping on phi1_b_nand.
xdrv1bn phi1_b phi1_b_nand vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends
