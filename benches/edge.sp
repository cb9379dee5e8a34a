* REITH edge: DC inputs at both ends of the range, inp 0.25 V and inn 0.65 V for two sampling edges, then swapped for two, main switch gates against phi2 at steps of a few ps
.include fixture.spice
.include ctrl_cosim.spice
.include enable.spice
.param vdd=1.8
* edge times need small steps, not the fine tolerance that held values need
.option reltol=1e-3

* clk: 40 MHz, 0.1 ns edges, high is track; run rises at the falling edge at 42.55 ns, and the
* sampling edges come at 67.55, 92.55, 117.55 and 142.55 ns
iclk 0 clk pulse(0 {vdd / 50} 5n 0.1n 0.1n 12.4n 25n)

* inputs swapped at 100 ns, in the middle of a hold phase
iinp 0 inp pwl(0 {0.25 / 100} 100n {0.25 / 100} 100.1n {0.65 / 100})
iinn 0 inn pwl(0 {0.65 / 100} 100n {0.65 / 100} 100.1n {0.25 / 100})

* Steps of a few ps only where they are needed: from 0.45 to 7.45 ns after each sampling edge a
* 25 GHz square wave, which drives nothing, sets a breakpoint every 20 ps, and ngspice then steps
* about 4 ps. Elsewhere the step limit is 100 ps. A step limit of 4 ps over the whole run read the
* same lead within 0.1 ps and took fifteen times as long. With the drawn clock driver the gates
* open up to 4.6 ns after the clk edge (ss, 1.62 V), past the 4.45 ns that the window first held.
vwindow window 0 pulse(0 1 68n 10p 10p 7n 25n)
afine window fine fine_steps
.model fine_steps square(cntl_array=[0 0.4 0.6 1] freq_array=[1e6 1e6 25e9 25e9] out_low=0 out_high=1 rise_time=1p fall_time=1p)
rfine fine 0 1k

.control
set num_threads=1
save v(vdd) v(clk) v(inp) v(inn) v(xdut.phi2)
save v(xdut.xsampler.gate_p) v(xdut.xsampler.gate_n) v(xdut.xsampler.well_p) v(xdut.xsampler.well_n)
* the record ends 8.45 ns after the last sampling edge, past its latest opening and phi2
tran 1p 151n 0 100p
write edge.raw
.endc
.end
