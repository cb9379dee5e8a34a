* REITH ron: DC inputs 0.25 to 0.65 V a side, plus and minus 100 uA into each hold node at the end of track
.include fixture.spice
.include ctrl_cosim.spice
.include enable.spice
.param vdd=1.8
.option reltol=1e-5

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
