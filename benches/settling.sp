yelta settling: bridge steps to +20 mV, -20 mV, -10 mV and back to -20 mV, OUT settling to 0.1% into
* the ADC's 2 pF; two of the steps end at the low end of the range (OUT = REF - 200 mV), where MN8
* runs in triode
.include ip/core.spice
.include ip/yelta.spice

* timing: a step at the low end disturbs the bias line NB, which recovers with a time constant near
* 6 us at fs_hot, slower than the closed loop's 500 ns. Each level is held 60 us, 10 of those time
* constants, and its final value is the mean of its last 15 us; the mean of the 15 us before that
* must lie within a tenth of the band of it, or the hold is too short
.param hold=60u window=15u first=2u
.param second={first + hold} third={first + 2*hold} fourth={first + 3*hold}
.param tstop={first + 4*hold}

* supply
vdd vdd 0 {vdd}

* bridge on its own supply; vin steps the differential input to +20 mV, -20 mV, -10 mV and -20 mV
* again, 10 ns edges
vbr vbr 0 {vdd}
rb1 vbr bp 5k
rb2 bp 0 5k
rb3 vbr bn 5k
rb4 bn 0 5k
vin inp bp pwl(0 0 {first} 0 {first + 10n} 10m {second} 10m {second + 10n} -10m {third} -10m
+ {third + 10n} -5m {fourth} -5m {fourth + 10n} -10m)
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

* solver start as in the DC benches; a band of 0.1% of 200 mV asks reltol well under 1e-3
.nodeset v(xdut.nb)=0.35
.option method=gear reltol=1e-6 vntol=1e-10 noopiter
.csparam first={first} second={second} third={third} fourth={fourth} tstop={tstop} window={window}
.control
save v(out) v(ref)
tran 10n $&tstop
let reading = v(out) - v(ref)

* levels: before the first step, and the last window of each step; each level's window before
* that, to see whether the level is still moving
let rest_from = first - 1u
let high_from = second - window
let low_from = third - window
let mid_from = fourth - window
let end_from = tstop - window
let high_before = second - 2*window
let low_before = third - 2*window
let mid_before = fourth - 2*window
let end_before = tstop - 2*window
meas tran level_rest avg reading from=$&rest_from to=$&first
meas tran level_high avg reading from=$&high_from to=$&second
meas tran level_low avg reading from=$&low_from to=$&third
meas tran level_mid avg reading from=$&mid_from to=$&fourth
meas tran level_end avg reading from=$&end_from to=$&tstop
meas tran before_high avg reading from=$&high_before to=$&high_from
meas tran before_low avg reading from=$&low_before to=$&low_from
meas tran before_mid avg reading from=$&mid_before to=$&mid_from
meas tran before_end avg reading from=$&end_before to=$&end_from

* each step's band is 0.1% of its size; the error is masked to 0 outside the step's own interval,
* so the last crossing of the band is where OUT enters it for good. A failed meas keeps its old
* value, so each settle starts at a sentinel
let band_rise = 1e-3*abs(level_high - level_rest)
let band_fall = 1e-3*abs(level_low - level_high)
let band_up = 1e-3*abs(level_mid - level_low)
let band_down = 1e-3*abs(level_end - level_mid)
let err_rise = abs(reading - level_high)*(time gt first)*(time lt second)
let err_fall = abs(reading - level_low)*(time gt second)*(time lt third)
let err_up = abs(reading - level_mid)*(time gt third)*(time lt fourth)
let err_down = abs(reading - level_end)*(time gt fourth)
let entered_rise = -1
let entered_fall = -1
let entered_up = -1
let entered_down = -1
meas tran entered_rise when err_rise=$&band_rise cross=last
meas tran entered_fall when err_fall=$&band_fall cross=last
meas tran entered_up when err_up=$&band_up cross=last
meas tran entered_down when err_down=$&band_down cross=last
meas tran tail_rise max err_rise from=$&high_from to=$&second
meas tran tail_fall max err_fall from=$&low_from to=$&third
meas tran tail_up max err_up from=$&mid_from to=$&fourth
meas tran tail_down max err_down from=$&end_from to=$&tstop
* the drift of each final value: its window's mean against the mean of the window before
let drift_rise = abs(level_high - before_high)
let drift_fall = abs(level_low - before_low)
let drift_up = abs(level_mid - before_mid)
let drift_down = abs(level_end - before_end)
let drift_rise_uv = 1e6*drift_rise
let drift_fall_uv = 1e6*drift_fall
let drift_up_uv = 1e6*drift_up
let drift_down_uv = 1e6*drift_down
print drift_rise_uv drift_fall_uv drift_up_uv drift_down_uv
let moving = (drift_rise >= band_rise/10) + (drift_fall >= band_fall/10)
let moving = moving + (drift_up >= band_up/10) + (drift_down >= band_down/10)
if entered_rise < first or entered_fall < second or entered_up < third or entered_down < fourth
  echo "error: OUT never crosses its band after a step"
else
  if tail_rise >= band_rise or tail_fall >= band_fall or tail_up >= band_up or tail_down >= band_down
    echo "error: OUT leaves its band within the last window of a step: the hold is too short"
  else
    if moving > 0
      echo "error: a final value moves by a tenth of its band or more between the last two windows: the hold is too short"
    else
      let settle_rise_us = 1e6*(entered_rise - first)
      let settle_fall_us = 1e6*(entered_fall - second)
      let settle_up_us = 1e6*(entered_up - third)
      let settle_down_us = 1e6*(entered_down - fourth)
      let step_rise_mv = 1000*(level_high - level_rest)
      let step_fall_mv = 1000*(level_low - level_high)
      let step_up_mv = 1000*(level_mid - level_low)
      let step_down_mv = 1000*(level_end - level_mid)
      print settle_rise_us settle_fall_us settle_up_us settle_down_us
      print step_rise_mv step_fall_mv step_up_mv step_down_mv
    end
  end
end
.endc
.end
