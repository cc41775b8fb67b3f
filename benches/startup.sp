yelta start-up: supplies, REF and the bias current ramp from 0 in 1 us and in 100 us, 10 mV at the bridge
.include ip/core.spice
.include ip/yelta.spice

* tr the ramp time, tm the mode
.param tr=1u tm=0

* supply, bridge supply, reference and bias ramp together
vdd vdd 0 pwl(0 0 {tr} {vdd})
vbr vbr 0 pwl(0 0 {tr} {vdd})
vref refs 0 pwl(0 0 {tr} {vdd/2})
rref refs ref 50
ibias 0 ibias pwl(0 0 {tr} 5u)
rbias ibias 0 10meg
vtm tms 0 pwl(0 0 {tr} {tm*vdd})
rtm tms tm 1k
* enabled: EN follows VDD through 1 kohm, from a source of its own
een ens 0 vdd 0 1
ren ens en 1k

* bridge, 10 mV of differential input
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

.option method=gear reltol=1e-4
.control
save v(out) v(ref) v(inp) v(inn)

* error against the mode's gain 50 and 100 us after the ramp's end
foreach ramp 1 100
  alterparam tr={$ramp}u
  foreach tm 0 1
    alterparam tm=$tm
    set mode = gain10
    if $tm = 1
      set mode = follower
    end
    reset
    let stop = ($ramp + 100)*1u
    tran 50n $&stop
    let gain = 10 - 9*$tm
    let err = v(out) - v(ref) - gain*(v(inp) - v(inn))
    let at50 = ($ramp + 50)*1u
    let at100 = ($ramp + 100)*1u
    meas tran e50 find err at=$&at50
    meas tran e100 find err at=$&at100
    let ramp_{$ramp}us_{$mode}_err_50us_mv = 1000*e50
    let ramp_{$ramp}us_{$mode}_err_100us_mv = 1000*e100
    print ramp_{$ramp}us_{$mode}_err_50us_mv ramp_{$ramp}us_{$mode}_err_100us_mv
  end
end
.endc
.end
