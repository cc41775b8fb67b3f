reader case: OUT = REF + 10 (vin + 15 uV) swept, and a two-pole loop gain, written binary and ASCII
* a gain-10 source behind a 15 uV input offset, against a 0.6 V reference
vref ref 0 0.6
vin in 0 dc 0 ac 1
vos inos in 15u
eout out ref inos 0 10

* two-pole loop gain: 1e4 at DC, poles 1/(2 pi R C) at 10 Hz and 1 MHz, a buffer between the RCs
rp1 in p1 1k
cp1 p1 0 15.91549430918953u
ebuf b1 0 p1 0 1e4
rp2 b1 t 1k
cp2 t 0 159.1549430918953p

.control
set num_threads=1
dc vin -20m 20m 1m
ac dec 40 0.1 1g
* two plots a file: each written from its own plot, the second appended
set appendwrite
setplot dc1
write sweep_binary.raw v(out) v(ref)
setplot ac1
write sweep_binary.raw v(t)
set filetype=ascii
setplot dc1
write sweep_ascii.raw v(out) v(ref)
setplot ac1
write sweep_ascii.raw v(t)
.endc
.end
