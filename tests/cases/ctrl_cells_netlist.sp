* One controller gate inside the macro, for the controller's terminal scan
.subckt gate vdd vss in out
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

.subckt macro vdd vss clk
xctrl vdd vss clk run gate
xclkgen vdd vss run phase gate
.ends

xdut vdd 0 clk macro
.control
save all
.endc
.end
