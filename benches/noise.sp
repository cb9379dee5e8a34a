* REITH noise: track mode, inputs at 0.45 V, differential output noise from 1 kHz to 10 GHz, an estimate from .noise
.include fixture.spice
.include ctrl_settled.spice
.param vdd=1.8
.param boost_guess={0.45 + 0.9 * vdd}

* clk runs in the transient and sits high (track) for the operating point
iclk 0 clk dc {vdd / 50} pulse(0 {vdd / 50} 5n 0.1n 0.1n 12.4n 25n)
ien 0 en {vdd / 50}
iinp 0 inp dc {0.45 / 100} ac {1 / 100}
iinn 0 inn dc {0.45 / 100}

* A bootstrap has no DC operating point of its own, and gmin across the junctions beats any large
* resistor, so each boosted node is held at its end-of-track value through 1 MOhm, so that
* leakage out of the node at 125 C (about 9 nA at fast_hot) moves it by less than 10 mV.
iboostp 0 xdut.xsampler.gate_p {boost_guess / 1meg}
rboostp xdut.xsampler.gate_p 0 1meg
iboostn 0 xdut.xsampler.gate_n {boost_guess / 1meg}
rboostn xdut.xsampler.gate_n 0 1meg

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(xdut.xsampler.gate_p) v(xdut.xsampler.gate_n)
tran 0.1n 215n
let last = length(time) - 1
let gate_p_end = v(xdut.xsampler.gate_p)[last]
let gate_n_end = v(xdut.xsampler.gate_n)[last]
alter iboostp dc = gate_p_end / 1e6
alter iboostn dc = gate_n_end / 1e6

* the transient's save list would leave the noise analysis nothing to keep
delete all
op
let vgs_p = v(xdut.xsampler.gate_p) - v(inp)
let vgs_n = v(xdut.xsampler.gate_n) - v(inn)
let boost_vgs_ratio = vgs_p / v(vdd)
if vgs_n < vgs_p
  let boost_vgs_ratio = vgs_n / v(vdd)
end
print boost_vgs_ratio
if boost_vgs_ratio < 0.8
  echo "Error: the boosted VGS at the operating point is below 0.8 x vdd, so the switch is not on as in track"
end

noise v(outp,outn) iinp dec 20 1k 10g
setplot noise2
let out_uv = onoise_total * 1e6
print out_uv

* density for the datasheet
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
