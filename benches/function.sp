* REITH function: 1.875 MHz, 0.8 Vpp differential at 0.45 V common mode, 40 MS/s, 64 held values
.include fixture.spice
.include ctrl_cosim.spice
.include enable.spice
.param vdd=1.8

* clk: 40 MHz, 0.1 ns edges, high is track
iclk 0 clk pulse(0 {vdd / 50} 5n 0.1n 0.1n 12.4n 25n)

* three cycles in 64 samples
iinp 0 inp sin({0.45 / 100} {0.2 / 100} 1.875meg 0 0 10)
iinn 0 inn sin({0.45 / 100} {-0.2 / 100} 1.875meg 0 0 10)

* The 64 held values come after ready, which rises by 0.84 us, because the common-mode loop is still
* settling before it (the sfdr bench read 72.7 dB at tt from 181 ns on, and 76.0 dB from 581 ns).
.control
set num_threads=1
save v(vdd) v(clk) v(inp) v(inn) v(outp) v(outn)
tran 0.1n 2481n
write function.raw
.endc
.end
