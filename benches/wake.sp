yelta wake: OUT settling after EN rises, +20 mV at the bridge, from power-down since power-up
.include ip/core.spice
.include ip/yelta.spice

* timing: EN rises at 20 us, after power-down has settled; the wake is followed for 80 us, and
* the settled value is the mean of the last 10 us
.param edge=20u tstop=100u

* supply ramps in 1 us with EN low
vdd vdd 0 pwl(0 0 1u {vdd})

* bridge at +20 mV: OUT rests at REF in power-down and must reach REF + 200 mV
vbr vbr 0 {vdd}
rb1 vbr bp 5k
rb2 bp 0 5k
rb3 vbr bn 5k
rb4 bn 0 5k
vin inp bp dc 10m
ein inn bn inp bp -1

* reference, bias, normal mode
vref refs 0 {vdd/2}
rref refs ref 50
ibias 0 ibias 5u
rbias ibias 0 10meg
vtm tms 0 0
rtm tms tm 1k

* EN rises to VDD in 10 ns at the edge, through 1 kohm
ven ens 0 pwl(0 0 {edge} 0 {edge + 10n} {vdd})
ren ens en 1k

* loads
xcl out 0 cap_cmim w=36.5u l=36.5u
rtest test 0 1g
ctest test 0 10p

xdut vdd 0 inp inn ref ibias tm en out test yelta

.option method=gear reltol=1e-5
.csparam edge={edge} tstop={tstop}
.control
save v(out) v(ref)
tran 20n $&tstop
let reading = v(out) - v(ref)
let settled_from = tstop - 10u
meas tran level avg reading from=$&settled_from to=$&tstop
meas tran level_off avg reading from=10u to=$&edge

* OUT enters the 0.2 mV band for good at the last crossing after the edge. A failed meas keeps its
* old value, so the crossing starts at a sentinel
let band = 0.2m
let err = abs(reading - level)*(time gt edge)
let entered = -1
meas tran entered when err=$&band cross=last
meas tran tail max err from=$&settled_from to=$&tstop
if entered < edge
  echo "error: OUT never crosses its band after EN rises"
else
  if tail >= band
    echo "error: OUT leaves its band within the last 10 us: the run is too short"
  else
    let wake_us = 1e6*(entered - edge)
    let wake_level_mv = 1000*level
    let off_level_mv = 1000*level_off
    print wake_us wake_level_mv off_level_mv
  end
end
.endc
.end
