* REITH stress: full-scale 19.375 MHz tone, en toggled while clk is low, a few ps steps, every terminal voltage
.include fixture.spice
.include ctrl_cosim.spice
.param vdd=1.8
* peak voltages need small steps, not the fine tolerance that held values need
.option reltol=1e-3

* clk: 40 MHz, 0.1 ns edges, high is track
iclk 0 clk pulse(0 {vdd / 50} 5n 0.1n 0.1n 12.4n 25n)
ien 0 en pwl(0 0 2n 0 2.1n {vdd / 50} 170.5n {vdd / 50} 170.6n 0 220.5n 0 220.6n {vdd / 50})
iinp 0 inp sin({0.45 / 100} {0.2 / 100} 19.375meg 0 0 30)
iinn 0 inn sin({0.45 / 100} {-0.2 / 100} 19.375meg 0 0 30)

.control
set num_threads=1
save all
tran 2p 306n 0 4p
write stress.raw
.endc
.end
