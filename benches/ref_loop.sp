yelta REF loop: the minor loop through REF's 50 ohm and the divider, with FB held, on the schematic
.include ip/yelta_dda.spice
.include ip/yelta_stage2.spice
.include ip/yelta.spice

* injections: tr at both REF gates, ta at pair B's MB2 alone, tb at stage 2's alone, ti shunt amps
.param tr=1 ta=0 tb=0 ti=0 tm=0

* supply
vdd vdd 0 {vdd}

* bridge balanced on its own supply
vbr vbr 0 {vdd}
rb1 vbr bp 5k
rb2 bp 0 5k
rb3 vbr bn 5k
rb4 bn 0 5k

* reference through 50 ohm into the divider's foot refd; bias, mode through 1 kohm
vref refs 0 {vdd/2}
rref refs refd 50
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

* the top cell with the core in its two blocks, so that each REF gate can be reached alone
xbias vdd 0 ibias en nb eni yelta_bias
xdda vdd 0 nb bp bn fbg refa o1 eni yelta_dda
xstage2 vdd 0 nb refb o1 out ton tonb eni yelta_stage2
xdivider out tap refd 0 yelta_divider
xtestmode vdd 0 tm tap out fbr test ton tonb yelta_testmode

* FB closed at dc and held in ac, so that only the REF loop is left
lhold fbr fbg 1g
chold fbg 0 1

* break: refc joins the gates, vinj the divider's foot; every source is 0 at dc
vinj refc refd dc 0 ac {tr}
vinja refa refc dc 0 ac {ta}
vinjb refb refc dc 0 ac {tb}
iinj 0 refd dc 0 ac {ti}

.nodeset v(nb)=0.35
.option reltol=1e-6 vntol=1e-10 noopiter
.nodeset v(out)={vdd/2} v(fbg)={vdd/2} v(fbr)={vdd/2}

.control
save v(refa) v(refb) v(refc) v(refd) i(vinj) i(vinja) i(vinjb)

* return ratios at 0.1 Hz, written as the loop bench's T: negative is positive feedback. Each
* break takes a voltage run and a current run: gain 10 in ac1 to ac6, follower in ac7 to ac12
foreach mode 0 1
  alterparam tm=$mode
  foreach source tr ta tb
    alterparam tr=0
    alterparam ta=0
    alterparam tb=0
    alterparam $source=1
    alterparam ti=0
    reset
    ac lin 1 0.1 0.1
    alterparam $source=0
    alterparam ti=1
    reset
    ac lin 1 0.1 0.1
  end
end

* T = (Tv - ia (1 + Tv))/(1 + ia (1 + Tv)), Tv = -v(return)/v(gate side), ia the current into the gates
let tv = -ac1.v(refd)/ac1.v(refc)
let ia = -ac2.i(vinj)
let ref_loop_gain10 = real((tv - ia*(1 + tv))/(1 + ia*(1 + tv)))
let tv = -ac3.v(refc)/ac3.v(refa)
let ia = -ac4.i(vinja)
let ref_loop_gain10_mb2 = real((tv - ia*(1 + tv))/(1 + ia*(1 + tv)))
let tv = -ac5.v(refc)/ac5.v(refb)
let ia = -ac6.i(vinjb)
let ref_loop_gain10_stage2 = real((tv - ia*(1 + tv))/(1 + ia*(1 + tv)))
let tv = -ac7.v(refd)/ac7.v(refc)
let ia = -ac8.i(vinj)
let ref_loop_follower = real((tv - ia*(1 + tv))/(1 + ia*(1 + tv)))
let tv = -ac9.v(refc)/ac9.v(refa)
let ia = -ac10.i(vinja)
let ref_loop_follower_mb2 = real((tv - ia*(1 + tv))/(1 + ia*(1 + tv)))
let tv = -ac11.v(refc)/ac11.v(refb)
let ia = -ac12.i(vinjb)
let ref_loop_follower_stage2 = real((tv - ia*(1 + tv))/(1 + ia*(1 + tv)))

* the REF source resistance at which the loop reaches 1
let ref_ohm_unity_gain10 = 50/abs(ref_loop_gain10)
let ref_ohm_unity_follower = 50/abs(ref_loop_follower)
print ref_loop_gain10 ref_loop_gain10_mb2 ref_loop_gain10_stage2 ref_ohm_unity_gain10
print ref_loop_follower ref_loop_follower_mb2 ref_loop_follower_stage2 ref_ohm_unity_follower
.endc
.end
