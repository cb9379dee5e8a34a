* REITH power: 40 MS/s with the 19.375 MHz full-scale tone into 0.5 pF a side, supply current over 20 cycles
.include fixture.spice
.include ctrl_cosim.spice
.include enable.spice
.param vdd=1.8

* clk: 40 MHz, 0.1 ns edges, high is track
iclk 0 clk pulse(0 {vdd / 50} 5n 0.1n 0.1n 12.4n 25n)
iinp 0 inp sin({0.45 / 100} {0.2 / 100} 19.375meg 0 0 30)
iinn 0 inn sin({0.45 / 100} {-0.2 / 100} 19.375meg 0 0 30)

.control
set num_threads=1
save v(vdd) i(vsense)
tran 0.1n 806n
let supply = v(vdd) * i(vsense)
meas tran power_w avg supply from=305n to=805n
let total_mw = power_w * 1000
print total_mw
.endc
.end
