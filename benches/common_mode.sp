yelta common mode: the bridge's common mode moved until the gain or the offset leaves its bound
.include ip/core.spice
.include ip/yelta.spice

* supply
vdd vdd 0 {vdd}

* bridge on its own supply, lifted by vcm at its foot (common mode vdd/2 + vcm), imbalanced by vin
vcm foot 0 dc 0
vbr vbr foot {vdd}
rb1 vbr bp 5k
rb2 bp foot 5k
rb3 vbr bn 5k
rb4 bn foot 5k
vin inp bp dc 0
ein inn bn inp bp -1

* REF held at vdd/2 by its own source; bias; normal mode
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
.csparam supply={vdd}
.control
save v(out) v(ref) v(inp) v(inn)

* -10, 0 and +10 mV at each common mode, vcm -500 to +500 mV in 10 mV steps
dc vin -5m 5m 5m vcm -0.5 0.5 10m
let vdiff = v(inp) - v(inn)
let outref = v(out) - v(ref)
let points = length(vdiff)/3
let middle = (points - 1)/2
let gain = vector(points)
let offset = vector(points)
let k = 0
while k < points
  let low = 3*k
  let high = 3*k + 2
  let gain[k] = (outref[high] - outref[low])/(vdiff[high] - vdiff[low])
  let offset[k] = outref[3*k + 1]/gain[k]
  let k = k + 1
end

* the range where the gain stays within the specification's 9.9 to 10.1 V/V, walked out from vdd/2
let gain_mid_vv = gain[middle]
let offset_mid = offset[middle]
let inside = (gain ge 9.9) and (gain le 10.1)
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

* the range where the input offset stays within 50 uV of its value at vdd/2
let inside = abs(offset - offset_mid) le 50e-6
let k = middle
while k > 0 and inside[k - 1]
  let k = k - 1
end
let offset_first = k
let k = middle
while k < points - 1 and inside[k + 1]
  let k = k + 1
end
let offset_last = k

* bridge common mode in mV; a range that reaches the sweep's end says so
let cm_mid_mv = 1000*supply/2
let sweep_low_mv = cm_mid_mv - 500
let cm_gain_low_mv = sweep_low_mv + 10*gain_first
let cm_gain_high_mv = sweep_low_mv + 10*gain_last
let cm_offset_low_mv = sweep_low_mv + 10*offset_first
let cm_offset_high_mv = sweep_low_mv + 10*offset_last
let at_sweep_end = (gain_first eq 0) or (offset_first eq 0) or (gain_last eq points - 1) or (offset_last eq points - 1)

* slopes about vdd/2, per 100 mV of common mode
let gain_slope_pct = 100*(gain[middle + 1] - gain[middle - 1])/gain_mid_vv/0.02*0.1
let offset_slope_uv = 1e6*(offset[middle + 1] - offset[middle - 1])/0.02*0.1
let offset_mid_uv = 1e6*offset_mid
print cm_mid_mv cm_gain_low_mv cm_gain_high_mv cm_offset_low_mv cm_offset_high_mv at_sweep_end
print gain_mid_vv offset_mid_uv gain_slope_pct offset_slope_uv
.endc
.end
