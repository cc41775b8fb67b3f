yelta testmode chord: normal-mode input offset and the offset read at TEST as follower, from one DC sweep
.include ip/core.spice
.include ip/yelta.spice

* supply
vdd vdd 0 {vdd}

* bridge: four 5 kohm arms on a supply of their own, imbalanced by vin
vbr vbr 0 {vdd}
rb1 vbr bp 5k
rb2 bp 0 5k
rb3 vbr bn 5k
rb4 bn 0 5k
vin inp bp dc 0
ein inn bn inp bp -1

* reference through 50 ohm, bias current beside 10 Mohm
vref refs 0 {vdd/2}
rref refs ref 50
ibias 0 ibias 5u
rbias ibias 0 10meg

* TM through 1 kohm, low for the null, raised to vdd for the follower
vtm tms 0 0
rtm tms tm 1k
* enabled: EN follows VDD through 1 kohm, from a source of its own
een ens 0 vdd 0 1
ren ens en 1k

* loads: the ADC's 2 pF, the tester on TEST
xcl out 0 cap_cmim w=36.5u l=36.5u
rtest test 0 1g
ctest test 0 10p

xdut vdd 0 inp inn ref ibias tm en out test yelta

* solver start as in benches/testmode.sp: NB at a diode's VGS, gmin stepping first, so that a cold
* start cannot reach the false point with NB run away (doc/failures.rst)
.nodeset v(xdut.nb)=0.35
.option reltol=1e-6 vntol=1e-10 noopiter
.control
save v(out) v(ref) v(inp) v(inn) v(bp) v(test) v(tms)

* one sweep, so one operating point from a cold start: vin over benches/testmode.sp's grid (1 mV
* steps) inside, TM raised from 0 to vdd in four steps outside, so that each point starts from the
* last. The first block (TM = 0) gives the null by the chord of the two grid points that bracket
* it, the last block's vin = 0 (TM = vdd) the offset at TEST. vin spans -1 to +1 mV first (offsets
* within +-2 mV), then the whole sweep's +-3 mV
let vddv = @vdd[dc]
let tmstep = vddv/4
set found = 0
foreach half 1 3
  if $found = 0
    let lo = -$half*1e-3
    let hi = $half*1e-3
    dc vin $&lo $&hi 1m vtm 0 $&vddv $&tmstep
    let vdiff = v(inp) - v(inn)
    let outref = v(out) - v(ref)
    let m = 2*$half
    let t = length(vdiff) - 1 - $half
    let k = 0
    while k < m
      if outref[k]*outref[k+1] <= 0
        let vnull = vdiff[k] - outref[k]*(vdiff[k+1] - vdiff[k])/(outref[k+1] - outref[k])
        set found = 1
        let k = m
      end
      let k = k + 1
    end
    if $found = 1
* the test point must be the follower's (TM at vdd) with the bridge balanced
      if abs(v(tms)[t] - vddv) > 1e-9 | abs(v(inp)[t] - v(bp)[t]) > 1e-9
        set found = 2
      end
    end
  end
end
if $found = 1
  let vos_normal_uv = -1e6*vnull
  let vos_test_uv = 1e6*(v(test)[t] - v(ref)[t])
  let agreement_ratio = abs(vos_test_uv - vos_normal_uv) / (10 + 0.05*abs(vos_normal_uv))
  print vos_normal_uv vos_test_uv agreement_ratio
else
  if $found = 2
    echo "error: the sweep's last point is not TM at vdd with the bridge balanced"
  else
    echo "error: no null of OUT - REF within +-6 mV at the input"
  end
end
.endc
.end
