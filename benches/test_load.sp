yelta test load: follower phase margin against the capacitance on TEST, Tian's two injections
.include ip/core.spice
.include ip/yelta.spice

* injections: tv series volts, ti shunt amps; ctest_pf the tester's capacitance on TEST
.param tv=1 ti=0 ctest_pf=0

* supply
vdd vdd 0 {vdd}

* bridge balanced on its own supply
vbr vbr 0 {vdd}
rb1 vbr bp 5k
rb2 bp 0 5k
rb3 vbr bn 5k
rb4 bn 0 5k

* reference, bias, test mode through 1 kohm
vref refs 0 {vdd/2}
rref refs ref 50
ibias 0 ibias 5u
rbias ibias 0 10meg
vtm tms 0 {vdd}
rtm tms tm 1k
* enabled: EN follows VDD through 1 kohm, from a source of its own
een ens 0 vdd 0 1
ren ens en 1k

* loads: the ADC's 2 pF, the tester's 1 Gohm and its capacitance on TEST
xcl out 0 cap_cmim w=36.5u l=36.5u
rtest test 0 1g
ctest test 0 {ctest_pf*1e-12}

* the top cell as ip/yelta.spice wires it, FB cut as in the loop bench
xbias vdd 0 ibias en nb eni yelta_bias
xcore vdd 0 nb bp bn fbg ref out ton tonb eni yelta_core
xdivider out tap ref 0 yelta_divider
xtestmode vdd 0 tm tap out fbr test ton tonb yelta_testmode

* break: series source fbr to fbg, shunt source into fbr; both 0 at DC
vinj fbg fbr dc 0 ac {tv}
iinj 0 fbr dc 0 ac {ti}

* solver start as in the loop bench
.nodeset v(nb)=0.35
.option reltol=1e-6 vntol=1e-10 noopiter
.nodeset v(out)={vdd/2} v(fbg)={vdd/2} v(fbr)={vdd/2}

.control
save v(fbg) v(fbr) i(vinj)

* each capacitance: voltage injection, then current injection, T as in the loop bench
foreach cpf 0 5 10 15 20
  alterparam ctest_pf=$cpf
  alterparam tv=1
  alterparam ti=0
  reset
  ac dec 40 0.1 1g
  set voltage_plot = $curplot
  alterparam tv=0
  alterparam ti=1
  reset
  ac dec 40 0.1 1g
  let tv_f = -{$voltage_plot}.v(fbr)/{$voltage_plot}.v(fbg)
  let ia_f = -i(vinj)
  let t_f = (tv_f - ia_f*(1 + tv_f))/(1 + ia_f*(1 + tv_f))
  let mag_f = abs(t_f)
  let ph_f = 180/pi*cph(t_f)
  meas ac fc_f when mag_f=1 fall=1
  meas ac phc_f find ph_f when mag_f=1 fall=1
  let pm_c{$cpf}_deg = 180 + phc_f
  let fc_c{$cpf}_khz = fc_f/1000
  let gm_c{$cpf}_db = -db(vecmax((ph_f lt -180)*mag_f) + 1e-12)
  print pm_c{$cpf}_deg fc_c{$cpf}_khz gm_c{$cpf}_db
end
.endc
.end
