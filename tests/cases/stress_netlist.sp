* Two-level netlist for the terminal-voltage scan
.subckt leaf vdd vss in out well
* switch in its own well
xm1 out gate in well sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16
+ pd=8.58 ps=8.58
xp1 vdd gate out vdd sky130_fd_pr__pfet_01v8 w = 2 l = 0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ spaced equals
xd1 well vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=100 perim=40
xc1 out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends

.subckt pair vdd vss a b
xleft vdd vss a mid well_left leaf
xright vdd vss mid b well_right leaf
.ends

xdut vdd 0 in out pair
vdd vdd 0 1.8
.control
save all
.endc
.end
