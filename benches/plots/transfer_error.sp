yelta transfer error: bridge swept -20 to +20 mV in 0.5 mV steps, OUT and REF written for the error curve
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

* solver start: from a cold start newton can run NB, which only gates and the bias filter's rppd
* load, to -1e13 V, where the resistor model's current saturates and a false point with OUT and O1
* near VSS converges (a few samples in 800 at -40 and 85 C). NB starts at a diode's VGS, and
* gmin stepping comes first
.nodeset v(xdut.nb)=0.35
.option reltol=1e-6 vntol=1e-10 noopiter
.control
save v(out) v(ref) v(inp) v(inn)
dc vin -10m 10m 0.25m
let vdiff = v(inp) - v(inn)
let err = v(out) - v(ref) - 10*vdiff
let worst_error_mv = 1000*vecmax(abs(err))
print worst_error_mv
write transfer_error.raw v(out) v(ref) v(inp) v(inn)
.endc
.end
