* REITH bench fixture: supply, macro, source and reference impedances, SAR load
.include ../ip/reith_top.spice

* Held values must resolve spurs near -80 dBc, which the default reltol of 1e-3 does not.
.option reltol=1e-4

* Every source is a Norton equivalent of its Thevenin source and resistor. Ideal voltage sources
* on these nodes stopped transients with "timestep too small" at clock edges.

* supply with 1 ohm of source impedance, measured by a 0 V source in series
isupply 0 supply {vdd}
rsupply supply 0 1
vsense supply vdd 0
xdut vdd 0 inp inn outp outn clk en vref ready reith_top

* inputs: 100 ohm a side
rinp inp 0 100
rinn inn 0 100

* clk and en: logic drivers of 50 ohm
rclk clk 0 50
ren en 0 50

* 1.2 V reference through 1 kOhm
iref 0 vref {1.2 / 1k}
rref vref 0 1k

* ready into a logic input of the SAR
cready ready 0 5f

* SAR sampling capacitance, 0.5 pF a side
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
