* REITH sfdr: 19.375 MHz, 0.8 Vpp differential at 0.45 V common mode, 40 MS/s, 64 held values
.include fixture.spice
.include ctrl_cosim.spice
.include enable.spice
.param vdd=1.8

* clk: 40 MHz, 0.1 ns edges, high is track
iclk 0 clk pulse(0 {vdd / 50} 5n 0.1n 0.1n 12.4n 25n)

* coherent tone, 31 cycles in 64 samples
iinp 0 inp sin({0.45 / 100} {0.2 / 100} 19.375meg 0 0 30)
iinn 0 inn sin({0.45 / 100} {-0.2 / 100} 19.375meg 0 0 30)

* The 64 held values come after ready, which rises by 0.84 us. Before it the common-mode loop is
* still settling: held values from 181 ns on read 72.7 dB of SFDR at tt, and from 581 ns 76.0 dB.
.control
set num_threads=1
save v(vdd) v(clk) v(outp) v(outn)
tran 0.1n 2481n
write sfdr.raw
.endc
.end
