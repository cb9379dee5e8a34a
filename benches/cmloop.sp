* REITH cmloop: replica common-mode loop opened at the OTA's non-inverting input, inputs and hold nodes at 0.45 V
.include ../ip/reith_buffer.spice
.include ../ip/reith_bias.spice
.include buffer_fixture.spice
.param vdd=1.8

ven en 0 {vdd}
xbias vdd 0 en ibias reith_bias
xloop vdd 0 hold_p hold_n inp inn outp outn vref en ibias rep sense reith_buffer_loop

* The inductor closes the loop for the operating point only, and the capacitor injects the test signal,
* so the OTA still drives the current-source gates and their capacitance.
lbreak rep sense 1g
cinject inject sense 1
vinject inject 0 dc 0 ac 1

* The operating point is pinned where the loop must balance (replica output at vref) through a second
* inductor on vcs, which is open above a few hertz. A correct loop balances there by itself; a loop wired
* as positive feedback would otherwise latch to a rail, where its gain is too small to show any margin.
vanchor anchor 0 dc 1
lanchor anchor xloop.vcs 1g

.control
set num_threads=1
save v(rep) v(sense) v(vref) v(xloop.vcs)
dc vanchor 0 2 2m
meas dc vcs_balance when v(rep)=v(vref)
alter vanchor dc = vcs_balance

ac dec 40 10 10g
write cmloop.raw
.endc
.end
