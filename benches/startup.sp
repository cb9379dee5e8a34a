* REITH startup: en rises at 10 ns from the all-off state, bias current into the buffer until 1.5 us
.include ../ip/reith_buffer.spice
.include ../ip/reith_bias.spice
.include buffer_fixture.spice
.param vdd=1.8

ven ensrc 0 pwl(0 0 10n 0 10.1n {vdd})
ren ensrc en 50
xbias vdd 0 en ibias_out reith_bias
vsense ibias_out ibias 0
xbuffer vdd 0 hold_p hold_n inp inn outp outn vref en ibias reith_buffer


.control
set num_threads=1
save v(vdd) v(en) i(vsense)
tran 100p 1500n
write startup.raw
.endc
.end
