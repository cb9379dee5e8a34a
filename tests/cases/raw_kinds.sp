* raw files of every kind that the benches write, from an RC low-pass with its pole at 1 MHz
vin in 0 dc 0 ac 1 pulse(0 1 0 1n 1n 1 2)
rin in out 1k
cout out 0 159.155p

.control
set num_threads=1
tran 1n 500n
write tran_binary.raw v(in) v(out)
set filetype=ascii
write tran_ascii.raw v(in) v(out)
set filetype=binary

* two AC runs in one file, as the cmloop bench writes them
ac dec 10 1k 100meg
write ac_two.raw v(out)
set appendwrite
ac dec 20 1k 100meg
write ac_two.raw v(out)
unset appendwrite
set filetype=ascii
write ac_ascii.raw v(out)
set filetype=binary

noise v(out) vin dec 20 1k 100meg
setplot noise1
write noise.raw
set appendwrite
setplot noise2
write noise.raw
.endc
.end
