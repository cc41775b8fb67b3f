yelta offset: input offset of the channel in normal mode, bridge balanced
.include ip/core.spice
.include ip/yelta.spice

* supply
vdd vdd 0 {vdd}

* bridge balanced; vin nulls OUT - REF (differential input 2 vin)
vbr vbr 0 {vdd}
rb1 vbr bp 5k
rb2 bp 0 5k
rb3 vbr bn 5k
rb4 bn 0 5k
vin inp bp dc 0
ein inn bn inp bp -1

* reference, bias, normal mode
vref refs 0 {vdd/2}
rref refs ref 50
ibias 0 ibias 5u
rbias ibias 0 10meg
vtm tms 0 0
rtm tms tm 1k

* loads
xcl out 0 cap_cmim w=36.5u l=36.5u
rtest test 0 1g
ctest test 0 10p

xdut vdd 0 inp inn ref ibias tm out test yelta

.option reltol=1e-6 vntol=1e-10
* 1 Tohm from every node to ground: without it a DC sweep can land on a false point with NB
* near -1e13 V (the rppd filter resistor beyond its vmax); it adds under 1 pA at any node
.option rshunt=1e12
.control
save v(out) v(ref) v(inp) v(inn)
+ v(xdut.xcore.xdda.d1) v(xdut.xcore.o1) v(xdut.xcore.xdda.sa) v(xdut.xcore.xdda.sb)
+ v(xdut.xcore.xstage2.s8)

* headroom at the balanced point
op
let d1 = v(xdut.xcore.xdda.d1)
let o1 = v(xdut.xcore.o1)
let sa = v(xdut.xcore.xdda.sa)
let sb = v(xdut.xcore.xdda.sb)
let drain_low = d1 - (d1 - o1)*(o1 lt d1)
let source_high = sa + (sb - sa)*(sb gt sa)
let source_low = sa - (sa - sb)*(sb lt sa)
let vds_in_mv = 1000*(drain_low - source_high)
let vds_tail_mv = 1000*source_low
let vds_sink_mv = 1000*v(xdut.xcore.xstage2.s8)
let d1_ref_mv = 1000*(d1 - v(ref))
print vds_in_mv vds_tail_mv vds_sink_mv d1_ref_mv

* null search: 50 uV steps of the differential input over +-8 mV
dc vin -4m 4m 25u
let vdiff = v(inp) - v(inn)
let vout = v(out) - v(ref)
meas dc vnull find vdiff when vout=0
let vos_uv = -1e6*vnull
let vos_abs_uv = abs(vos_uv)
let within_3mv = vos_abs_uv <= 3000
let within_2mv = vos_abs_uv <= 2000
print vos_uv vos_abs_uv within_3mv within_2mv
.endc
.end
