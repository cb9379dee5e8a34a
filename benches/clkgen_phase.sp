* REITH clkgen_phase: clock driver into the sampler, run high, DC inputs at 0.25 and 0.65 V a side and swapped, ps steps at the sampling edges
.param vdd=1.8
.include ../ip/reith_sampler_wells.spice

* The load is the extracted sampler itself, with its well junctions and the phase lines'
* wire estimates from reith_top, so that phi1_b and phi2 see the gates they drive.
.subckt clkgen_fixture vdd vss inp inn clk
xclkgen vdd vss clk vdd phi1 phi1_b phi2 reith_clkgen
xsampler vdd vss inp inn hold_p hold_n phi1 phi1_b phi2 reith_sampler
xwells vdd vss xsampler.well_p xsampler.well_n xsampler.top_p xsampler.top_n reith_sampler_wells
xfollower_p hold_p vss sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xfollower_n hold_n vss sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
cwire_phi1 phi1 vss 30f
cwire_phi1_b phi1_b vss 30f
cwire_phi2 phi2 vss 30f
.ends

* Every source is a Norton equivalent of its Thevenin source and resistor, as in the macro's benches.
isupply 0 supply {vdd}
rsupply supply 0 1
vsense supply vdd 0
xdut vdd 0 inp inn clk clkgen_fixture
rinp inp 0 100
rinn inn 0 100
rclk clk 0 50

* clk: 40 MHz, 0.1 ns edges, high is track
iclk 0 clk pulse(0 {vdd / 50} 5n 0.1n 0.1n 12.4n 25n)

* Steps of a few ps only where they are needed, as in the edge bench: from 0.45 to 7.45 ns after
* each falling clk edge a 25 GHz square wave, which drives nothing, sets a breakpoint every 20 ps,
* and ngspice then steps about 4 ps; elsewhere the step limit is 100 ps.
vwindow window 0 pulse(0 1 18n 10p 10p 7n 25n)
afine window fine fine_steps
.model fine_steps square(cntl_array=[0 0.4 0.6 1] freq_array=[1e6 1e6 25e9 25e9] out_low=0 out_high=1 rise_time=1p fall_time=1p)
rfine fine 0 1k

* inp low and inn high for the edges at 17.6 and 42.6 ns, swapped as track starts at 55 ns
iinp 0 inp pwl(0 2.5m 55n 2.5m 55.2n 6.5m)
iinn 0 inn pwl(0 6.5m 55n 6.5m 55.2n 2.5m)

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(xdut.phi1_b) v(xdut.phi2) v(xdut.xsampler.gate_p) v(xdut.xsampler.gate_n)
tran 1p 106n 0 100p
let half = v(vdd)[0] / 2
let gate_p = v(xdut.xsampler.gate_p) - v(inp)
let gate_n = v(xdut.xsampler.gate_n) - v(inn)

* per sampling edge: phi1_b through vdd/2, phi2 and each gate through their levels
meas tran phi1_b_1 when v(xdut.phi1_b)=$&half rise=1 from=15n
meas tran phi1_b_2 when v(xdut.phi1_b)=$&half rise=1 from=40n
meas tran phi1_b_3 when v(xdut.phi1_b)=$&half rise=1 from=65n
meas tran phi1_b_4 when v(xdut.phi1_b)=$&half rise=1 from=90n
meas tran phi2_1 when v(xdut.phi2)=0.5 rise=1 from=15n
meas tran phi2_2 when v(xdut.phi2)=0.5 rise=1 from=40n
meas tran phi2_3 when v(xdut.phi2)=0.5 rise=1 from=65n
meas tran phi2_4 when v(xdut.phi2)=0.5 rise=1 from=90n
meas tran gate_p_1 when gate_p=0.5 fall=1 from=15n
meas tran gate_p_2 when gate_p=0.5 fall=1 from=40n
meas tran gate_p_3 when gate_p=0.5 fall=1 from=65n
meas tran gate_p_4 when gate_p=0.5 fall=1 from=90n
meas tran gate_n_1 when gate_n=0.5 fall=1 from=15n
meas tran gate_n_2 when gate_n=0.5 fall=1 from=40n
meas tran gate_n_3 when gate_n=0.5 fall=1 from=65n
meas tran gate_n_4 when gate_n=0.5 fall=1 from=90n

let delay = vector(4)
let fall = vector(4)
let delay[0] = phi2_1 - phi1_b_1
let delay[1] = phi2_2 - phi1_b_2
let delay[2] = phi2_3 - phi1_b_3
let delay[3] = phi2_4 - phi1_b_4
* the later gate of each edge
let fall[0] = (gate_p_1 + gate_n_1 + abs(gate_p_1 - gate_n_1)) / 2 - phi1_b_1
let fall[1] = (gate_p_2 + gate_n_2 + abs(gate_p_2 - gate_n_2)) / 2 - phi1_b_2
let fall[2] = (gate_p_3 + gate_n_3 + abs(gate_p_3 - gate_n_3)) / 2 - phi1_b_3
let fall[3] = (gate_p_4 + gate_n_4 + abs(gate_p_4 - gate_n_4)) / 2 - phi1_b_4
let phase_delay_ps = vecmin(delay) * 1e12
let gate_fall_ps = vecmax(fall) * 1e12
let well_lead_ps = vecmin(delay - fall) * 1e12
print phase_delay_ps
print gate_fall_ps
print well_lead_ps
.endc
.end
