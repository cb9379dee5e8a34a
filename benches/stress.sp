* REITH stress: the controller as the kit's extracted cells, full-scale 19.375 MHz tone, en rising with clk low and high, falling with clk high, low and stopped, a pulse shorter than a period, every terminal voltage
.include fixture.spice
.include ../ip/reith_ctrl.spice
.param vdd=1.8
* Peak voltages need small steps, not the fine tolerance that held values need. On the first 160 ns
* at slow_cold a 20 ps step limit read every block's worst terminal voltage within 7 mV of a 4 ps
* limit in a fifth of the time, and over the whole deck the margin within 4 mV of 15 ps.
.option reltol=1e-3
* KLU in place of the default sparse solver: with the deck's 2,821 equations the transient of its
* first 40 ns ran 1.9 times as fast, and its first 160 ns with the operating point 1.4 times, which
* keeps each corner inside signoff's 30 minutes for a run while the other benches share the cores.
.option klu
* With KLU the operating point's Newton iterations need more than the default 100 at tt and
* fast_hot, where ngspice fell back to gmin stepping and, at fast_hot, to a transient that left
* stack nodes up to 209 mV from the operating point; with 500 it converges at each corner.
.option itl1=500

* The clock gate's latch has no reset, and the NAND of clk and en holds its clock high while en is
* low, so nothing sets it before en rises and the operating point picks its state. It starts
* holding 0, which reads the lower margin at tt and slow_cold and the same at fast_hot: in the
* clock period after en rises its PMOS x15 then takes the deck's worst VDS at tt and slow_cold.
* The measurement fails unless this node starts low.
.ic v(xdut.xctrl.xclock_gate.a_642_307)=0 v(xdut.xctrl.xclock_gate.a_476_413)={vdd}

* clk: 40 MHz, 0.1 ns edges, high is track; 43 cycles, then held low from 1067.6 ns
iclk 0 clk pulse(0 {vdd / 50} 5n 0.1n 0.1n 12.4n 25n 43)

* en rises with clk low at 20 ns (run at 67.55 ns, ready at 842.55 ns) and falls with clk high at
* 860 ns; a 15 ns pulse from 878 ns over the falling edge at 892.55 ns; rises with clk high at 910 ns
* and falls with clk low at 975 ns, one count after run; rises with clk low at 995 ns and falls at
* 1085 ns, one count after run, with the clock stopped
ien 0 en pwl(0 0 20n 0 20.1n {vdd / 50} 860n {vdd / 50} 860.1n 0 878n 0 878.1n {vdd / 50} 893n {vdd / 50} 893.1n 0
+ 910n 0 910.1n {vdd / 50} 975n {vdd / 50} 975.1n 0 995n 0 995.1n {vdd / 50} 1085n {vdd / 50} 1085.1n 0)
iinp 0 inp sin({0.45 / 100} {0.2 / 100} 19.375meg 0 0 30)
iinn 0 inn sin({0.45 / 100} {-0.2 / 100} 19.375meg 0 0 30)

.control
set num_threads=1
* every node, for the terminal scan
save all
tran 2p 1115n 0 20p
write stress.raw
.endc
.end
