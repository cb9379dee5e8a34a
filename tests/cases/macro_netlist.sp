* A controller gate, a clock driver gate and a switch in its own p-well, for the stress bench's scan
.subckt gate vdd vss in out
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

.subckt macro vdd vss clk inp
xctrl vdd vss clk run gate
xclkgen vdd vss run phase gate
xswitch hold phase inp well sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

xdut vdd 0 clk inp macro
.control
save all
.endc
.end
