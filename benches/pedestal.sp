* REITH pedestal: both inputs at 0.45 V, differential output step at the sampling edge, under mismatch
.include fixture.spice
.include ctrl_cosim.spice
.include enable.spice
.param vdd=1.8
.param mc_mm_switch=1

* clk: 40 MHz, 0.1 ns edges, high is track
iclk 0 clk pulse(0 {vdd / 50} 5n 0.1n 0.1n 12.4n 25n)
iinp 0 inp {0.45 / 100}
iinn 0 inn {0.45 / 100}

* The operating point is taken in hold, where nothing holds the hold nodes, and the loop takes its DC
* from a held replica through a 25 ns blend. Start them at the input level to avoid a slow first settling.
.ic v(xdut.hold_p)=0.45 v(xdut.hold_n)=0.45

* The common-mode loop settles within 400 ns of en with the controller in place, whose clock starts
* about 40 ns after en; at 206 ns the mismatch samples still spread from -316 to 101 mV.
.control
set num_threads=1
save v(vdd) v(clk) v(vref) v(outp) v(outn)
tran 0.1n 406n
write pedestal.raw
.endc
.end
