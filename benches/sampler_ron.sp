* REITH sampler_ron: the sampler alone with its clock driver, DC inputs 0.25 to 0.65 V a side, plus and minus 100 uA into each hold node at the end of track
.param vdd=1.8
.option reltol=1e-5
.include ../ip/reith_clkgen.spice
.include ../ip/reith_sampler_wells.spice

* sampler, clock driver and the loads that the level above puts on them
.subckt sampler_fixture vdd vss inp inn clk
xclkgen vdd vss clk vdd phi1 phi1_b phi2 reith_clkgen
xsampler vdd vss inp inn hold_p hold_n phi1 phi1_b phi2 reith_sampler

* well junctions, as the level above has them
xwells vdd vss xsampler.well_p xsampler.well_n xsampler.top_p xsampler.top_n reith_sampler_wells

* follower and held-replica gates
* Eight pfet_01v8_lvt units of 2/0.35 um showed 34.6 fF at VSG = 0.75 V and VSD = 1.2 V (tt, 27 C).
* Each hold net carries twelve (eight followers and four held-replica units), about 52 fF, which a
* 4.9 x 4.9 um MIM stands for.
xfollower_p hold_p vss sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xfollower_n hold_n vss sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9

* estimated wires outside the sampler
cwire_hold_p hold_p vss 16f
cwire_hold_n hold_n vss 16f
cwire_phi1 phi1 vss 30f
cwire_phi1_b phi1_b vss 30f
cwire_phi2 phi2 vss 30f
.ends

* Every source is a Norton equivalent of its Thevenin source and resistor, as in the macro's benches.
isupply 0 supply {vdd}
rsupply supply 0 1
vsense supply vdd 0
xdut vdd 0 inp inn clk sampler_fixture
rinp inp 0 100
rinn inn 0 100
rclk clk 0 50

* clk: 40 MHz, 0.1 ns edges, high is track
iclk 0 clk pulse(0 {vdd / 50} 5n 0.1n 0.1n 12.4n 25n)

* nine levels from 0.25 to 0.65 V into 100 ohm, four clock cycles each, stepped as track starts
iinp 0 inp pwl(0 2.5m 155.3n 2.5m 155.4n 3.0m 255.3n 3.0m 255.4n 3.5m 355.3n 3.5m 355.4n 4.0m 455.3n 4.0m 455.4n 4.5m
+ 555.3n 4.5m 555.4n 5.0m 655.3n 5.0m 655.4n 5.5m 755.3n 5.5m 755.4n 6.0m 855.3n 6.0m 855.4n 6.5m)
iinn 0 inn pwl(0 2.5m 155.3n 2.5m 155.4n 3.0m 255.3n 3.0m 255.4n 3.5m 355.3n 3.5m 355.4n 4.0m 455.3n 4.0m 455.4n 4.5m
+ 555.3n 4.5m 555.4n 5.0m 655.3n 5.0m 655.4n 5.5m 755.3n 5.5m 755.4n 6.0m 855.3n 6.0m 855.4n 6.5m)

* test current into each hold node from the start of track until just after the switch opens,
* alternating in sign from cycle to cycle
ipositivep 0 xdut.hold_p pulse(0 100u 5.5n 0.2n 0.2n 12.8n 50n)
inegativep 0 xdut.hold_p pulse(0 -100u 30.5n 0.2n 0.2n 12.8n 50n)
ipositiven 0 xdut.hold_n pulse(0 100u 5.5n 0.2n 0.2n 12.8n 50n)
inegativen 0 xdut.hold_n pulse(0 -100u 30.5n 0.2n 0.2n 12.8n 50n)

.control
set num_threads=1
save v(vdd) v(clk) v(inp) v(inn) v(xdut.hold_p) v(xdut.hold_n)
save @ipositivep[current] @inegativep[current] @ipositiven[current] @inegativen[current]
tran 0.1n 956n
write ron.raw
.endc
.end
