yelta transfer ends: closed-loop gain from the two end points of the transfer sweep, bridge at -20 and +20 mV
.include ip/core.spice
.include ip/yelta.spice

* supply
vdd vdd 0 {vdd}

* bridge: four 5 kohm arms on a supply of their own, imbalanced by vin
vbr vbr 0 {vdd}
rb1 vbr bp 5k
rb2 bp 0 5k
rb3 vbr bn 5k
rb4 bn 0 5k
vin inp bp dc 0
ein inn bn inp bp -1

* reference through 50 ohm, bias current beside 10 Mohm
vref refs 0 {vdd/2}
rref refs ref 50
ibias 0 ibias 5u
rbias ibias 0 10meg

* normal mode, TM held low through 1 kohm
vtm tms 0 0
rtm tms tm 1k
* enabled: EN follows VDD through 1 kohm, from a source of its own
een ens 0 vdd 0 1
ren ens en 1k

* loads: the ADC's 2 pF, the tester on TEST
xcl out 0 cap_cmim w=36.5u l=36.5u
rtest test 0 1g
ctest test 0 10p

xdut vdd 0 inp inn ref ibias tm en out test yelta

* solver start as in benches/transfer.sp: NB at a diode's VGS, gmin stepping first, so that a cold
* start cannot reach the false point with NB run away (doc/failures.rst)
.nodeset v(xdut.nb)=0.35
.option reltol=1e-6 vntol=1e-10 noopiter
.control
save v(out) v(ref) v(inp) v(inn)

* the end points of benches/transfer.sp's sweep only: its gain_vv reads no other point
dc vin -10m 10m 20m
let vdiff = v(inp) - v(inn)
let n = length(vdiff) - 1
let gain_vv = (v(out)[n] - v(out)[0]) / (vdiff[n] - vdiff[0])
print gain_vv
.endc
.end
