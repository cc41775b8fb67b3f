yelta overload: the bridge to +100 mV for 30 us, back to 0, to -100 mV for 30 us, back to 0
.include ip/core.spice
.include ip/yelta.spice

* tm the mode
.param tm=0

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
vin inp bp pwl(0 0 10u 0 10.1u 50m 40u 50m 40.1u 0 70u 0 70.1u -50m 100u -50m 100.1u 0)
ein inn bn inp bp -1

* loads
xcl out 0 cap_cmim w=36.5u l=36.5u
rtest test 0 1g
ctest test 0 10p

xdut vdd 0 inp inn ref ibias tm en out test yelta

.nodeset v(xdut.nb)=0.35 v(out)={vdd/2}
.option method=gear reltol=1e-4
.control
save v(out) v(ref) v(inp) v(inn)

* OUT during each overload; the error 20 us after each release, and the last time it is beyond 2 mV
foreach tm 0 1
  alterparam tm=$tm
  set mode = gain10
  if $tm = 1
    set mode = follower
  end
  reset
  tran 20n 130u
  let gain = 10 - 9*$tm
  let err = v(out) - v(ref) - gain*(v(inp) - v(inn))
  meas tran high find v(out) at=40u
  meas tran low find v(out) at=100u
  meas tran e_plus find err at=60u
  meas tran e_minus find err at=120u
  let out_plus = ((abs(err) gt 2m)*(time gt 40.1u)*(time lt 70u))*time
  let out_minus = ((abs(err) gt 2m)*(time gt 100.1u))*time
  let {$mode}_out_at_plus_100mv_v = high
  let {$mode}_out_at_minus_100mv_v = low
  let {$mode}_err_20us_after_plus_mv = 1000*e_plus
  let {$mode}_err_20us_after_minus_mv = 1000*e_minus
  let {$mode}_recovery_plus_us = 1e6*(vecmax(out_plus) - 40.1u)*(vecmax(out_plus) gt 40.1u)
  let {$mode}_recovery_minus_us = 1e6*(vecmax(out_minus) - 100.1u)*(vecmax(out_minus) gt 100.1u)
  print {$mode}_out_at_plus_100mv_v {$mode}_err_20us_after_plus_mv {$mode}_recovery_plus_us
  print {$mode}_out_at_minus_100mv_v {$mode}_err_20us_after_minus_mv {$mode}_recovery_minus_us
end
.endc
.end
