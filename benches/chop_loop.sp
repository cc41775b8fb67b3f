yelta_chop loop: loop gain broken at FB with the chopper held in each phase, gain 10 and follower
* benches/loop.sp's method (Tian's two injections, the bridge balanced and at both ends of the
* input range) in each frozen phase: no logic acts in an AC run, so the phase is a set level, and
* the loop of each phase is an amplifier of its own (design review R12, R16). The worst of the six
* points is each row's figure. The break is at xcore's FB pin, ahead of CH_B, so T holds the
* chopper's on-resistance in series with pair B's gates

* injections: tv series volts, ti shunt amps, tm the mode; vin half the bridge's imbalance; phase2
* the chopper's phase held, 0 phase 1 (straight), 1 phase 2 (swapped)
.param tv=1 ti=0 tm=0 vin_mv=0 phase2=0

* supply
vdd vdd 0 {vdd}

* bridge balanced on its own supply
vbr vbr 0 {vdd}
rb1 vbr bp 5k
rb2 bp 0 5k
rb3 vbr bn 5k
rb4 bn 0 5k
vin inp bp dc {vin_mv*1m}
ein inn bn inp bp -1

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

* the phase as the sequencer's level at PH, from a source of its own
vph ph 0 dc {phase2*vdd}

* the blocks as ip/yelta_chop_channel.spice wires them and FB cut: fbr the return
* from the test-mode switches, fbg the core's FB pin
xbias vdd 0 ibias en nb eni yelta_bias
xcore vdd 0 nb inp inn fbg ref out ton tonb eni ph yelta_core_chop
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
* the drivers' gates at their levels in the phase held, so the solve starts with the right
* switches on (benches/chop_phases.sp, doc/failures.rst); PH sets every gate, no latch of theirs
* has a second state at DC
.nodeset v(xcore.xdda.a1)={vdd*(1-phase2)} v(xcore.xdda.a1b)={vdd*phase2}
+ v(xcore.xdda.a2)={vdd*phase2} v(xcore.xdda.a2b)={vdd*(1-phase2)}
+ v(xcore.xdda.b1)={vdd*(1-phase2)} v(xcore.xdda.b1b)={vdd*phase2}
+ v(xcore.xdda.b2)={vdd*phase2} v(xcore.xdda.b2b)={vdd*(1-phase2)}
+ v(xcore.xdda.n1)={vdd*(1-phase2)} v(xcore.xdda.n1b)={vdd*phase2}
+ v(xcore.xdda.n2)={vdd*phase2} v(xcore.xdda.n2b)={vdd*(1-phase2)}
+ v(xcore.xdda.p1)={vdd*(1-phase2)} v(xcore.xdda.p1b)={vdd*phase2}
+ v(xcore.xdda.p2)={vdd*phase2} v(xcore.xdda.p2b)={vdd*(1-phase2)}
.option reltol=1e-6 vntol=1e-10 noopiter

* the loop at rest: without it the first operating point can land at OUT near VSS (ff_cold)
.nodeset v(out)={vdd/2} v(fbg)={vdd/2} v(fbr)={vdd/2}

.control
save v(fbg) v(fbr) v(ref) v(out) v(xcore.o1) i(vinj) v(xcore.xstage2.s8)

* each phase, and in it the bridge at -20 mV (OUT at REF - 200 mV in gain 10), balanced, and
* +20 mV; each point's figures are printed under its name and phase, and each row's figure is the
* worst of the six
* (the least so far is kept in a variable, since a negative value would not survive compose)
set pm_n_min = 1000
set pm_f_min = 1000
set aol_min = 1000
foreach phase 0 1
alterparam phase2=$phase
foreach half_mv -10 0 10
  alterparam vin_mv=$half_mv
  set point = bal_ph{$phase}
  if $half_mv < 0
    set point = low_ph{$phase}
  end
  if $half_mv > 0
    set point = high_ph{$phase}
  end
  alterparam tm=0
  alterparam tv=1
  alterparam ti=0
  reset

  * headroom of stage 2, normal mode: MN8 (OUT - S8) and MN7
  op
  let fig = 1000*(v(out) - v(xcore.xstage2.s8))
  echo vds_mn8_{$point}_mv = $&fig
  let fig = 1000*v(xcore.xstage2.s8)
  echo vds_sink_{$point}_mv = $&fig
  let fig = 1000*(v(out) - v(ref))
  echo out_ref_{$point}_mv = $&fig

  * normal mode: voltage injection, then current injection
  ac dec 40 0.1 1g
  set tv_plot = $curplot
  alterparam tv=0
  alterparam ti=1
  reset
  ac dec 40 0.1 1g
  set ti_plot = $curplot

  * T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(fbr)/v(fbg), Ti = ib/ia with ia = -i(vinj) into the
  * gate and ib = 1 - ia, written in ia so that the near-open gate does not overflow
  let tv_n = -{$tv_plot}.v(fbr)/{$tv_plot}.v(fbg)
  let ia_n = -i(vinj)
  let t_n = (tv_n - ia_n*(1 + tv_n))/(1 + ia_n*(1 + tv_n))
  let mag_n = abs(t_n)
  let ph_n = 180/pi*cph(t_n)
  meas ac fc_n when mag_n=1 fall=1
  meas ac phc_n find ph_n when mag_n=1 fall=1
  let pm_n = 180 + phc_n
  echo pm_gain10_{$point}_deg = $&pm_n
  let least = min($pm_n_min, pm_n)
  set pm_n_min = $&least
  let fig = fc_n/1000
  echo fc_gain10_{$point}_khz = $&fig

  * gain margin: largest |T| once the phase is past -180 (none found gives 240 dB)
  let fig = -db(vecmax((ph_n lt -180)*mag_n) + 1e-12)
  echo gm_gain10_{$point}_db = $&fig

  * open-loop gain as loaded at 0.1 Hz, against the pair-B input FB - REF: the divider's current
  * moves REF by 50 ohm / 194 kohm of OUT, a minor loop that the break leaves in T(DC)/beta
  let vdiff = {$tv_plot}.v(ref)[0] - {$tv_plot}.v(fbg)[0]
  let beta_vv = abs({$tv_plot}.v(fbr)[0]/{$tv_plot}.v(out)[0])
  let aol = db(({$tv_plot}.v(out)[0] - {$tv_plot}.v(ref)[0])/vdiff)
  echo aol_{$point}_db = $&aol
  let least = min($aol_min, aol)
  set aol_min = $&least
  let fig = abs({$tv_plot}.v(xcore.o1)[0]/vdiff)
  echo a1_{$point}_vv = $&fig
  let fig = abs({$tv_plot}.v(out)[0]/{$tv_plot}.v(xcore.o1)[0])
  echo a2_{$point}_vv = $&fig
  echo beta_{$point}_vv = $&beta_vv
  let fig = db(mag_n[0]/beta_vv)
  echo tdc_beta_{$point}_db = $&fig

  * test mode, the same two
  alterparam tm=1
  alterparam tv=1
  alterparam ti=0
  reset
  ac dec 40 0.1 1g
  set tv_plot = $curplot
  alterparam tv=0
  alterparam ti=1
  reset
  ac dec 40 0.1 1g
  let tv_f = -{$tv_plot}.v(fbr)/{$tv_plot}.v(fbg)
  let ia_f = -i(vinj)
  let t_f = (tv_f - ia_f*(1 + tv_f))/(1 + ia_f*(1 + tv_f))
  let mag_f = abs(t_f)
  let ph_f = 180/pi*cph(t_f)
  meas ac fc_f when mag_f=1 fall=1
  meas ac phc_f find ph_f when mag_f=1 fall=1
  let pm_f = 180 + phc_f
  echo pm_follower_{$point}_deg = $&pm_f
  let fig = fc_f/1000
  echo fc_follower_{$point}_khz = $&fig
  let fig = -db(vecmax((ph_f lt -180)*mag_f) + 1e-12)
  echo gm_follower_{$point}_db = $&fig

  let least = min($pm_f_min, pm_f)
  set pm_f_min = $&least
end
end

* the rows' figures: the worst over the six points
let pm_gain10_deg = $pm_n_min
let pm_follower_deg = $pm_f_min
let aol_db = $aol_min
print pm_gain10_deg pm_follower_deg aol_db
.endc
.end
