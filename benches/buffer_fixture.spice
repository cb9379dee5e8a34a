* REITH buffer-level fixture: inputs and held values at the common mode, reference, SAR load
vdd vdd 0 {vdd}

* inputs and hold nodes at 0.45 V through 100 ohm
vcm cm 0 0.45
rinp cm inp 100
rinn cm inn 100
rholdp cm hold_p 100
rholdn cm hold_n 100

* 1.2 V reference through 1 kOhm
vrefsrc refsrc 0 1.2
rref refsrc vref 1k

* SAR sampling capacitance, 0.5 pF a side
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
