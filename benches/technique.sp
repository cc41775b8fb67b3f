yelta technique: systematic offset of the half-circuit stage 2 against a conventional stage 2
.include ip/core.spice
.include ip/yelta.spice
.include benches/conventional_stage2.spice

* supply
vdd vdd 0 {vdd}

* one balanced bridge for both channels; vin nulls each OUT - REF in turn (differential input 2 vin)
vbr vbr 0 {vdd}
rb1 vbr bp 5k
rb2 bp 0 5k
rb3 vbr bn 5k
rb4 bn 0 5k
vin inp bp dc 0
ein inn bn inp bp -1

* reference and bias, one of each per channel, normal mode
vref refs 0 {vdd/2}
rref refs ref 50
rref2 refs ref2 50
ibias 0 ibias 5u
rbias ibias 0 10meg
ibias2 0 ibias2 5u
rbias2 ibias2 0 10meg
vtm tms 0 0
rtm tms tm 1k
* enabled: EN follows VDD through 1 kohm, from a source of its own
een ens 0 vdd 0 1
ren ens en 1k
rtm2 tms tm2 1k

* the channel with the half-circuit stage 2
xcl out 0 cap_cmim w=36.5u l=36.5u
rtest test 0 1g
ctest test 0 10p
xdut vdd 0 inp inn ref ibias tm en out test yelta

* the same blocks and loads with the conventional stage 2
xcl2 out2 0 cap_cmim w=36.5u l=36.5u
rtest2 test2 0 1g
ctest2 test2 0 10p
xbias2 vdd 0 ibias2 en nb2 eni2 yelta_bias
xdda2 vdd 0 nb2 inp inn fb2 ref2 o12 eni2 yelta_dda
xstage2 vdd 0 nb2 ref2 o12 out2 ton2 tonb2 eni2 conventional_stage2
xdivider2 out2 tap2 ref2 0 yelta_divider
xtestmode2 vdd 0 tm2 tap2 out2 fb2 test2 ton2 tonb2 yelta_testmode

* solver start as in the offset bench: both bias nodes at a diode's VGS, gmin stepping first
.nodeset v(xdut.nb)=0.35 v(nb2)=0.35
.option reltol=1e-6 vntol=1e-10 noopiter
.control
save v(out) v(ref) v(out2) v(ref2) v(inp) v(inn) v(xdda2.sa)

* VDS of the conventional sink (OUT) against the tails'
op
let vds_sink_conventional_mv = 1000*v(out2)
let vds_tail_mv = 1000*v(xdda2.sa)
print vds_sink_conventional_mv vds_tail_mv

* null search: 50 uV steps of the differential input over +-8 mV, as the offset bench
dc vin -4m 4m 25u
let vdiff = v(inp) - v(inn)
let vout = v(out) - v(ref)
let vout2 = v(out2) - v(ref2)
meas dc vnull find vdiff when vout=0
meas dc vnull2 find vdiff when vout2=0
let vos_half_uv = -1e6*vnull
let vos_conventional_uv = -1e6*vnull2
let reduction_pct = 100*(1 - abs(vos_half_uv)/abs(vos_conventional_uv))
print vos_half_uv vos_conventional_uv reduction_pct
.endc
.end
