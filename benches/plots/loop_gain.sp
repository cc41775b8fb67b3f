yelta loop gain: T in gain 10 and follower, Tian's two injections at the pair-B gate, written for the Bode plot
.include ip/core.spice
.include ip/yelta.spice

* injections: tv series volts, ti shunt amps, tm the mode; rs the reference source's resistance
.param tv=1 ti=0 tm=0 rs=50

* supply
vdd vdd 0 {vdd}

* bridge balanced on its own supply
vbr vbr 0 {vdd}
rb1 vbr bp 5k
rb2 bp 0 5k
rb3 vbr bn 5k
rb4 bn 0 5k

* reference, bias, mode through 1 kohm
vref refs 0 {vdd/2}
rref refs ref {rs}
ibias 0 ibias 5u
rbias ibias 0 10meg
vtm tms 0 {tm*vdd}
rtm tms tm 1k
* enabled: EN follows VDD through 1 kohm, from a source of its own
een ens 0 vdd 0 1
ren ens en 1k

* loads: the ADC's 2 pF, the tester on TEST
xcl out 0 cap_cmim w=36.5u l=36.5u
rtest test 0 1g
ctest test 0 10p

* the top cell as ip/yelta.spice wires it, FB cut: fbr the return from the switches, fbg the pair-B gate
xbias vdd 0 ibias en nb eni yelta_bias
xcore vdd 0 nb bp bn fbg ref out ton tonb eni yelta_core
xdivider out tap ref 0 yelta_divider
xtestmode vdd 0 tm tap out fbr test ton tonb yelta_testmode

* break: series source fbr to fbg, shunt source into fbr; both 0 at DC, so the loop stays closed
vinj fbg fbr dc 0 ac {tv}
iinj 0 fbr dc 0 ac {ti}

* solver start: from a cold start newton can run NB, which only gates and the bias filter's rppd
* load, to -1e13 V, where the resistor model's current saturates and a false point with OUT and O1
* near VSS converges (a few samples in 800 at -40 and 85 C). NB starts at a diode's VGS, and
* gmin stepping comes first
.nodeset v(nb)=0.35
.option reltol=1e-6 vntol=1e-10 noopiter

* the loop at rest: without it the first operating point can land at OUT near VSS (ff_cold)
.nodeset v(out)={vdd/2} v(fbg)={vdd/2} v(fbr)={vdd/2}

.control
save v(fbg) v(fbr) i(vinj)

* normal mode: voltage injection, then current injection
ac dec 40 0.1 1g
alterparam tv=0
alterparam ti=1
reset
ac dec 40 0.1 1g

* test mode, the same two
alterparam tm=1
alterparam tv=1
alterparam ti=0
reset
ac dec 40 0.1 1g
alterparam tv=0
alterparam ti=1
reset
ac dec 40 0.1 1g

* both modes again with REF at its source, 1 mohm: the divider's current then no longer moves the
* pair-B reference gate, the minor loop that the break at FB leaves closed
alterparam rs=1m
alterparam tm=0
alterparam tv=1
alterparam ti=0
reset
ac dec 40 0.1 1g
alterparam tv=0
alterparam ti=1
reset
ac dec 40 0.1 1g
alterparam tm=1
alterparam tv=1
alterparam ti=0
reset
ac dec 40 0.1 1g
alterparam tv=0
alterparam ti=1
reset
ac dec 40 0.1 1g

* T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(fbr)/v(fbg), Ti = ib/ia with ia = -i(vinj) into the gate
* and ib = 1 - ia, written in ia so that the near-open gate does not overflow
let tv_n = -ac1.v(fbr)/ac1.v(fbg)
let ia_n = -ac2.i(vinj)
let t_n = (tv_n - ia_n*(1 + tv_n))/(1 + ia_n*(1 + tv_n))
let tv_f = -ac3.v(fbr)/ac3.v(fbg)
let ia_f = -ac4.i(vinj)
let t_f = (tv_f - ia_f*(1 + tv_f))/(1 + ia_f*(1 + tv_f))
let tv_n = -ac5.v(fbr)/ac5.v(fbg)
let ia_n = -ac6.i(vinj)
let t0_n = (tv_n - ia_n*(1 + tv_n))/(1 + ia_n*(1 + tv_n))
let tv_f = -ac7.v(fbr)/ac7.v(fbg)
let ia_f = -ac8.i(vinj)
let t0_f = (tv_f - ia_f*(1 + tv_f))/(1 + ia_f*(1 + tv_f))
let mag_n = abs(t_n)
let mag_f = abs(t_f)
let ph_n = 180/pi*cph(t_n)
let ph_f = 180/pi*cph(t_f)

* crossover and phase margin
meas ac fc_n when mag_n=1 fall=1
meas ac phc_n find ph_n when mag_n=1 fall=1
meas ac fc_f when mag_f=1 fall=1
meas ac phc_f find ph_f when mag_f=1 fall=1
let pm_gain10_deg = 180 + phc_n
let pm_follower_deg = 180 + phc_f
let fc_gain10_khz = fc_n/1000
let fc_follower_khz = fc_f/1000

print pm_gain10_deg pm_follower_deg fc_gain10_khz fc_follower_khz
write loop_gain.raw t_n t_f t0_n t0_f
.endc
.end
