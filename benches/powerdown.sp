* REITH powerdown: en low, clk running at 40 MHz, inputs at 0.45 V, supply current
.include fixture.spice
.include ../ip/reith_ctrl.spice
.param vdd=1.8

* clk: 40 MHz, 0.1 ns edges, high is track
iclk 0 clk pulse(0 {vdd / 50} 5n 0.1n 0.1n 12.4n 25n)
ien 0 en 0
iinp 0 inp {0.45 / 100}
iinn 0 inn {0.45 / 100}

.control
set num_threads=1
save v(vdd) i(vsense) v(outp) v(outn)
tran 0.1n 406n
meas tran supply_a avg i(vsense) from=205n to=405n
meas tran outp_max max v(outp) from=205n to=405n
let idd_ua = supply_a * 1e6
let out_max_mv = outp_max * 1000
print idd_ua out_max_mv
.endc
.end
