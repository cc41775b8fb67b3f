yelta offset chord: input offset of the channel in normal mode, bridge balanced, by the chord of the offset sweep's grid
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
* enabled: EN follows VDD through 1 kohm, from a source of its own
een ens 0 vdd 0 1
ren ens en 1k

* loads
xcl out 0 cap_cmim w=36.5u l=36.5u
rtest test 0 1g
ctest test 0 10p

xdut vdd 0 inp inn ref ibias tm en out test yelta

* solver start as in benches/offset.sp: NB at a diode's VGS, gmin stepping first, so that a cold
* start cannot reach the false point with NB run away (doc/failures.rst)
.nodeset v(xdut.nb)=0.35
.option reltol=1e-6 vntol=1e-10 noopiter
.control
save v(out) v(ref) v(inp) v(inn)

* the null between the two points of benches/offset.sp's grid (1 mV steps of vin) that bracket it,
* so the chord is the one that the full sweep's meas takes: first over vin -1 to +1 mV (offsets
* within +-2 mV, one operating point and two steps), then over the whole sweep's +-4 mV
set found = 0
foreach half 1 4
  if $found = 0
    let lo = -$half*1e-3
    let hi = $half*1e-3
    dc vin $&lo $&hi 1m
    let vdiff = v(inp) - v(inn)
    let vout = v(out) - v(ref)
    let n = length(vout) - 1
    let k = 0
    while k < n
      if vout[k]*vout[k+1] <= 0
        let vnull = vdiff[k] - vout[k]*(vdiff[k+1] - vdiff[k])/(vout[k+1] - vout[k])
        let vos_uv = -1e6*vnull
        let vos_abs_uv = abs(vos_uv)
        let within_3mv = vos_abs_uv <= 3000
        let within_2mv = vos_abs_uv <= 2000
        print vos_uv vos_abs_uv within_3mv within_2mv
        set found = 1
        let k = n
      end
      let k = k + 1
    end
  end
end
if $found = 0
  echo "error: no null of OUT - REF within +-8 mV at the input"
end
.endc
.end
