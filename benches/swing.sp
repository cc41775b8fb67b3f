yelta swing: OUT - REF range where the incremental gain or the transfer error stays within bounds
.include ip/core.spice
.include ip/yelta.spice

* supply
vdd vdd 0 {vdd}

* bridge on its own supply, imbalanced by vin well past the specification's +-20 mV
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

* solver start as in the DC benches
.nodeset v(xdut.nb)=0.35
.option reltol=1e-6 vntol=1e-10 noopiter
.control
save v(out) v(ref) v(inp) v(inn)

* differential input -80 to +80 mV in 0.5 mV steps, 5 mV at OUT
dc vin -40m 40m 0.25m
let vdiff = v(inp) - v(inn)
let outref = v(out) - v(ref)
let points = length(vdiff)
let middle = (points - 1)/2

* incremental gain by central differences, the ends copied from their neighbours
let gain = vector(points)
let k = 1
while k < points - 1
  let gain[k] = (outref[k + 1] - outref[k - 1])/(vdiff[k + 1] - vdiff[k - 1])
  let k = k + 1
end
let gain[0] = gain[1]
let gain[points - 1] = gain[points - 2]

* the range where the incremental gain stays within 1% of 10, walked out from the balance
let inside = abs(gain - 10) le 0.1
let k = middle
while k > 0 and inside[k - 1]
  let k = k - 1
end
let gain_first = k
let k = middle
while k < points - 1 and inside[k + 1]
  let k = k + 1
end
let gain_last = k

* the range where |OUT - REF - 10 Vin| stays within the function row's 2 mV
let inside = abs(outref - 10*vdiff) le 2e-3
let k = middle
while k > 0 and inside[k - 1]
  let k = k - 1
end
let error_first = k
let k = middle
while k < points - 1 and inside[k + 1]
  let k = k + 1
end
let error_last = k

let swing_gain_low_mv = 1000*outref[gain_first]
let swing_gain_high_mv = 1000*outref[gain_last]
let swing_error_low_mv = 1000*outref[error_first]
let swing_error_high_mv = 1000*outref[error_last]
let at_sweep_end = (gain_first eq 0) or (error_first eq 0) or (gain_last eq points - 1) or (error_last eq points - 1)
let out_min_mv = 1000*vecmin(outref)
let out_max_mv = 1000*vecmax(outref)
print swing_gain_low_mv swing_gain_high_mv swing_error_low_mv swing_error_high_mv at_sweep_end
print out_min_mv out_max_mv
.endc
.end
