yelta rails: OUT and O1 held at VSS or VDD until t = 0, then released, 10 mV at the bridge
.include ip/core.spice
.include ip/yelta.spice

* tm the mode; vo and v1 the initial OUT and O1 as a share of VDD
.param tm=0 vo=0 v1=0

* supply, bridge, reference through 50 ohm, bias
vdd vdd 0 {vdd}
vbr vbr 0 {vdd}
vref refs 0 {vdd/2}
rref refs ref 50
ibias 0 ibias 5u
rbias ibias 0 10meg
vtm tms 0 {tm*vdd}
rtm tms tm 1k
* enabled: EN follows VDD through 1 kohm, from a source of its own
een ens 0 vdd 0 1
ren ens en 1k
rb1 vbr bp 5k
rb2 bp 0 5k
rb3 vbr bn 5k
rb4 bn 0 5k
vin inp bp dc 5m
ein inn bn inp bp -1

* loads
xcl out 0 cap_cmim w=36.5u l=36.5u
rtest test 0 1g
ctest test 0 10p

xdut vdd 0 inp inn ref ibias tm en out test yelta

* the initial point holds OUT and O1; NB starts at a diode's VGS
.nodeset v(xdut.nb)=0.35
.ic v(out)={vo*vdd} v(xdut.xcore.o1)={v1*vdd}
.option method=gear reltol=1e-4
.control
save v(out) v(ref) v(inp) v(inn) v(xdut.xcore.o1)

* error against the mode's gain 20 and 50 us after release, from each pair of rails
foreach tm 0 1
  alterparam tm=$tm
  set mode = gain10
  if $tm = 1
    set mode = follower
  end
  foreach vo 0 1
    foreach v1 0 1
      alterparam vo=$vo
      alterparam v1=$v1
      reset
      tran 20n 50u
      let gain = 10 - 9*$tm
      let err = v(out) - v(ref) - gain*(v(inp) - v(inn))
      meas tran e20 find err at=20u
      meas tran e50 find err at=50u
      let {$mode}_out{$vo}_o1{$v1}_start_v = v(out)[0]
      let {$mode}_out{$vo}_o1{$v1}_err_20us_mv = 1000*e20
      let {$mode}_out{$vo}_o1{$v1}_err_50us_mv = 1000*e50
      print {$mode}_out{$vo}_o1{$v1}_start_v {$mode}_out{$vo}_o1{$v1}_err_20us_mv {$mode}_out{$vo}_o1{$v1}_err_50us_mv
    end
  end
end
.endc
.end
