* REITH ctrl_cells: the controller as the kit's extracted cells in the whole circuit; en rising, en falling with clk high, a short en pulse, en falling with clk stopped
.include fixture.spice
.include ../ip/reith_ctrl.spice
.param vdd=1.8

* clk: 40 MHz, 0.1 ns edges, high is track; 42 cycles, then held low from 1042.6 ns
iclk 0 clk pulse(0 {vdd / 50} 5n 0.1n 0.1n 12.4n 25n 42)

* en: rises with clk low, falls with clk high at 910 ns, a 15 ns pulse over the gated falling edge
* at 942.6 ns, rises again at 970 ns and falls at 1070 ns after the clock has stopped
ien 0 en pwl(0 0 20n 0 20.1n {vdd / 50} 910n {vdd / 50} 910.1n 0 928n 0 928.1n {vdd / 50} 943n {vdd / 50}
+ 943.1n 0 970n 0 970.1n {vdd / 50} 1070n {vdd / 50} 1070.1n 0)
iinp 0 inp {0.45 / 100}
iinn 0 inn {0.45 / 100}

.control
set num_threads=1
* every node, for the terminal scan of the controller's cells
save all
tran 0.1n 1100n
write ctrl_cells.raw
.endc
.end
