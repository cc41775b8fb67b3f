yelta offset: input offset of the channel in normal mode, bridge balanced
.include ip/core.spice
.include ip/yelta.spice

* supply
vdd vdd 0 {vdd}

* bridge balanced; vin nulls OUT - REF (differential input 2 vin)
vbr vbr 0 {vdd}
rb1 vbr bp 5k
rb2 bp 0 5k
rb3 vbr bn 5k
rb4 bn 0 5k
vin inp bp dc 0
ein inn bn inp bp -1

* reference, bias, normal mode
vref refs 0 {vdd/2}
rref refs ref 50
ibias 0 ibias 5u
rbias ibias 0 10meg
vtm tms 0 0
rtm tms tm 1k
* enabled: EN follows VDD through 1 kohm, from a source of its own
een ens 0 vdd 0 1
ren ens en 1k

* loads
xcl out 0 cap_cmim w=36.5u l=36.5u
rtest test 0 1g
ctest test 0 10p

xdut vdd 0 inp inn ref ibias tm en out test yelta

* solver start: from a cold start newton can run NB, which only gates and the bias filter's rppd
* load, to -1e13 V, where the resistor model's current saturates and a false point with OUT and O1
* near VSS converges (a few samples in 800 at -40 and 85 C). NB starts at a diode's VGS, and
* gmin stepping comes first
.nodeset v(xdut.nb)=0.35
.option reltol=1e-6 vntol=1e-10 noopiter
.control
save v(out) v(ref) v(inp) v(inn)

* null search over +-8 mV of differential input, 2 mV steps: the transfer is a straight line
* at this scale, so the crossing is found by the chord, and every point costs a solve of the
* extracted core
dc vin -4m 4m 1m
let vdiff = v(inp) - v(inn)
let vout = v(out) - v(ref)
meas dc vnull find vdiff when vout=0
let vos_uv = -1e6*vnull
let vos_abs_uv = abs(vos_uv)
let within_3mv = vos_abs_uv <= 3000
let within_2mv = vos_abs_uv <= 2000
print vos_uv vos_abs_uv within_3mv within_2mv
.endc
.end
