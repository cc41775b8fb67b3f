yelta loop: loop gain broken at the pair-B gate, gain 10 and follower, Tian's two injections
.include ip/core.spice
.include ip/yelta.spice

* injections: tv series volts, ti shunt amps, tm the mode
.param tv=1 ti=0 tm=0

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
rref refs ref 50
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
save v(fbg) v(fbr) v(ref) v(out) v(xcore.o1) i(vinj)
+ v(xcore.xdda.d1) v(xcore.xdda.sa) v(xcore.xdda.sb) v(xcore.xstage2.s8)

* headroom at the balanced point, normal mode
op
let d1 = v(xcore.xdda.d1)
let o1 = v(xcore.o1)
let sa = v(xcore.xdda.sa)
let sb = v(xcore.xdda.sb)
let drain_low = d1 - (d1 - o1)*(o1 lt d1)
let source_high = sa + (sb - sa)*(sb gt sa)
let source_low = sa - (sa - sb)*(sb lt sa)
let vds_in_mv = 1000*(drain_low - source_high)
let vds_tail_mv = 1000*source_low
let vds_sink_mv = 1000*v(xcore.xstage2.s8)
let d1_ref_mv = 1000*(d1 - v(ref))
print vds_in_mv vds_tail_mv vds_sink_mv d1_ref_mv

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

* T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(fbr)/v(fbg), Ti = ib/ia with ia = -i(vinj) into the gate
* and ib = 1 - ia, written in ia so that the near-open gate does not overflow
let tv_n = -ac1.v(fbr)/ac1.v(fbg)
let ia_n = -ac2.i(vinj)
let t_n = (tv_n - ia_n*(1 + tv_n))/(1 + ia_n*(1 + tv_n))
let tv_f = -ac3.v(fbr)/ac3.v(fbg)
let ia_f = -ac4.i(vinj)
let t_f = (tv_f - ia_f*(1 + tv_f))/(1 + ia_f*(1 + tv_f))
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

* gain margin: largest |T| once the phase is past -180 (none found gives 240 dB)
let gm_gain10_db = -db(vecmax((ph_n lt -180)*mag_n) + 1e-12)
let gm_follower_db = -db(vecmax((ph_f lt -180)*mag_f) + 1e-12)

* open-loop gain as loaded, normal mode at 0.1 Hz, against the pair-B input FB - REF: the divider's
* current moves REF by 50 ohm / 194 kohm of OUT, a minor loop that the break leaves in T(DC)/beta
let vdiff = ac1.v(ref)[0] - ac1.v(fbg)[0]
let beta_vv = abs(ac1.v(fbr)[0]/ac1.v(out)[0])
let aol_db = db((ac1.v(out)[0] - ac1.v(ref)[0])/vdiff)
let tdc_beta_db = db(mag_n[0]/beta_vv)
let a1_vv = abs(ac1.v(xcore.o1)[0]/vdiff)
let a2_vv = abs(ac1.v(out)[0]/ac1.v(xcore.o1)[0])
print pm_gain10_deg pm_follower_deg aol_db
print fc_gain10_khz fc_follower_khz a1_vv a2_vv beta_vv tdc_beta_db gm_gain10_db gm_follower_db
.endc
.end
