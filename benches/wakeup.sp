* REITH wakeup: en rises at 2 ns from power-down, 19.375 MHz full-scale tone, output common mode at the end of each hold, run and ready
.include fixture.spice
.include ctrl_cosim.spice
.param vdd=1.8

* clk: 40 MHz, 0.1 ns edges, high is track
iclk 0 clk pulse(0 {vdd / 50} 5n 0.1n 0.1n 12.4n 25n)
ien 0 en pwl(0 0 2n 0 2.1n {vdd / 50})
iinp 0 inp sin({0.45 / 100} {0.2 / 100} 19.375meg 0 0 30)
iinn 0 inn sin({0.45 / 100} {-0.2 / 100} 19.375meg 0 0 30)

.control
set num_threads=1
save v(vdd) v(clk) v(en) v(vref) v(outp) v(outn) v(ready) v(xdut.run)
tran 0.1n 4006n
write wakeup.raw
.endc
.end
