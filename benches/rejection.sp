yelta rejection: common-mode and supply rejection at DC and 1 kHz, input-referred, OUT against REF
.include ip/core.spice
.include ip/yelta.spice

* sources of the three runs: sd the bridge's differential input, sc its common mode, ss the supply
.param sd=1 sc=0 ss=0

* supply, with the supply's ac
vdd vdd 0 dc {vdd} ac {ss}

* bridge on its own supply, lifted by the common-mode source at its foot, imbalanced by vin
vcm foot 0 dc 0 ac {sc}
vbr vbr foot {vdd}
rb1 vbr bp 5k
rb2 bp foot 5k
rb3 vbr bn 5k
rb4 bn foot 5k
vin inp bp dc 0 ac {sd/2}
ein inn bn inp bp -1

* REF held by its own source through 50 ohm; bias current beside 10 Mohm; normal mode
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

* solver start as in the DC benches
.nodeset v(xdut.nb)=0.35
.option reltol=1e-6 vntol=1e-10 noopiter
.control
save v(out) v(ref)

* DC is read at 0.1 Hz, far below the closed-loop poles
ac dec 10 0.1 10k
alterparam sd=0
alterparam sc=1
reset
ac dec 10 0.1 10k
alterparam sc=0
alterparam ss=1
reset
ac dec 10 0.1 10k

let ad = abs(ac1.v(out) - ac1.v(ref))
let ac = abs(ac2.v(out) - ac2.v(ref))
let as = abs(ac3.v(out) - ac3.v(ref))
meas ac ad_dc find ad at=0.1
meas ac ad_1k find ad at=1k
let cmrr = ad/ac
let psrr = ad/as
meas ac cmrr_dc find cmrr at=0.1
meas ac cmrr_1k find cmrr at=1k
meas ac psrr_dc find psrr at=0.1
meas ac psrr_1k find psrr at=1k
let cmrr_dc_db = db(cmrr_dc)
let cmrr_1k_db = db(cmrr_1k)
let psrr_dc_db = db(psrr_dc)
let psrr_1k_db = db(psrr_1k)
let gain_dc_vv = ad_dc
print cmrr_dc_db cmrr_1k_db psrr_dc_db psrr_1k_db gain_dc_vv
.endc
.end
