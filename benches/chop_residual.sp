yelta_chop residual offset: the input offset with the chopper held in each phase, and their mean
* The method of design review R16: no logic acts in a DC run, so the phase is a set level. One
* run solves both phases, the phase's level altered between them (alterparam and reset keep the
* run's mismatch sample), so both see the same sample; what chopping leaves is the mean of the two
* phases' input offsets, as averaging whole chop periods takes it, and their half-difference is
* the first stage's offset, which chopping removes. CH_B's charge injection, which no DC run
* holds, is the drivers bench's (chop_drivers).

* phase2: the phase held, 0 phase 1 (straight), 1 phase 2 (swapped)
.param phase2=0

* supply
vdd vdd 0 {vdd}

* bridge balanced on its own supply; vin sets the imbalance (differential input 2 vin)
vbr vbr 0 {vdd}
rb1 vbr bp 5k
rb2 bp 0 5k
rb3 vbr bn 5k
rb4 bn 0 5k
vin inp bp dc 0 ac 0.5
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

* the phase as the sequencer's level at PH, from a source of its own
vph ph 0 dc {phase2*vdd}

* FB held at REF in the AC run that reads A1: 1 F is a short at 1 Hz against the tap's 17.5 kohm,
* and open in every DC solution
cfb fb ref 1

* loads
xcl out 0 cap_cmim w=36.5u l=36.5u
rtest test 0 1g
ctest test 0 10p

* the blocks as ip/yelta_chop_channel.spice wires them, PH held; FB is a net of this deck, for cfb
xbias vdd 0 ibias en nb eni yelta_bias
xcore vdd 0 nb inp inn fb ref out ton tonb eni ph yelta_core_chop
xdivider out tap ref 0 yelta_divider
xtestmode vdd 0 tm tap out fb test ton tonb yelta_testmode

* solver start as in benches/offset.sp: NB at a diode's VGS, gmin stepping first, so that a cold
* start cannot reach the false point with NB run away (doc/failures.rst)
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

.control
save v(out) v(ref) v(inp) v(inn) v(fb) v(xcore.o1) v(xcore.xdda.d1)

* each phase: OUT - REF = G (vdiff + vos) fitted by least squares over vdiff of -1, 0 and +1 mV
* (the transfer's curvature over +-1 mV is far under 0.1 uV at the input), and the first stage's
* gain A1 from INP - INN to O1 - D1 with FB held at REF (cfb), in an AC run at 1 Hz about the
* balanced point, on its own operating point: exact to the solver, where the DC steps of O1 - D1
* are a few uV, and pair A alone is driven, differentially, so no common mode enters
foreach phase 0 1
  * the deck is loaded in phase 1; phase 2 takes its level and nodesets by a reload
  if $phase = 1
    alterparam phase2=1
    reset
  end
  dc vin -0.5m 0.5m 0.5m
  let x = v(inp) - v(inn)
  let y = v(out) - v(ref)
  let q = v(xcore.o1) - v(xcore.xdda.d1)
  let xm = mean(x)
  let ym = mean(y)
  let qm = mean(q)
  let slope = mean((x - xm)*(y - ym))/mean((x - xm)*(x - xm))
  let vos = (ym - slope*xm)/slope
  let qslope = mean((x - xm)*(q - qm))/mean((x - xm)*(x - xm))
  * O1 - D1 at the null (vdiff = -vos): what stage 2 asks of the first stage there
  let qnull = qm + qslope*(-vos - xm)
  let gain_vv = slope
  let vos_uv = 1e6*vos
  let o1_d1_uv = 1e6*qnull
  echo gain_ph{$phase}_vv = $&gain_vv
  echo vos_ph{$phase}_uv = $&vos_uv
  echo o1_d1_ph{$phase}_uv = $&o1_d1_uv
  set vos_{$phase} = $&vos
  set q_{$phase} = $&qnull
  ac lin 1 1 1
  let a1_vv = real((v(xcore.o1) - v(xcore.xdda.d1))/(v(inp) - v(inn)))
  echo a1_ph{$phase}_vv = $&a1_vv
  set a1_{$phase} = $&a1_vv
end

* the residual: the mean of the phases, what averaging whole chop periods leaves. The first
* stage's offset, which chopping removes, is their half-difference. Stage 2's share: at the null
* O1 - D1 = A1 (-vos - v1), v1 the first stage's own offset, so stage 2's demand on O1 against
* the mirror's diode (MP5 against the mirror, MN7 against the tails: R13's terms) reads
* -(O1 - D1)/A1 at the input, the same in both phases since stage 2 is not chopped. The rest of
* the residual, rest_uv, is current into O1 and D1 that is not chopped (the gate current of MP5's
* 8 Up on O1 against the mirror's 2 Up on D1, leakage of the holds and switches) and what chopping
* leaves of the first stage (its gain differs between the phases)
let vos0 = $vos_0
let vos1 = $vos_1
let residual_uv = 1e6*(vos0 + vos1)/2
let residual_abs_uv = abs(residual_uv)
let stage1_uv = 1e6*(vos0 - vos1)/2
let stage2_uv = -1e6*($q_0/$a1_0 + $q_1/$a1_1)/2
let rest_uv = residual_uv - stage2_uv
let within_25uv = residual_abs_uv <= 25
print residual_uv residual_abs_uv stage1_uv stage2_uv rest_uv within_25uv
.endc
.end
