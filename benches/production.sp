yelta production: the tester's waits after TM rises, after it falls and at two bridge points; supply current in both modes
.include ip/core.spice
.include ip/yelta.spice

* timing in follower time constants: tau is 1/(2 pi fc) at the follower's lowest crossover over the
* corners (fs_hot), rounded up. The run starts settled, as the part is once the tester's power-up
* wait is over (benches/powerup.sp). TM rises at the edge and falls 100 tau later; the bridge steps
* to +20 mV and then to -20 mV, each held 100 tau. Each level's final value is the mean of its last
* 20 tau
.param tau=250n edge=2u
.param fall={edge + 100*tau} high={fall + 100*tau} low={high + 100*tau} tstop={low + 100*tau}

* supply
vdd vdd 0 {vdd}

* bridge on its own supply; vin steps the differential input to +20 mV and -20 mV with 10 ns edges
vbr vbr 0 {vdd}
rb1 vbr bp 5k
rb2 bp 0 5k
rb3 vbr bn 5k
rb4 bn 0 5k
vin inp bp pwl(0 0 {high} 0 {high + 10n} 10m {low} 10m {low + 10n} -10m)
ein inn bn inp bp -1

* reference through 50 ohm, bias current beside 10 Mohm through a probe at the pin
vref refs 0 {vdd/2}
rref refs ref 50
ibias 0 ibs 5u
rbias ibs 0 10meg
vpin ibs ibias 0

* TM through 1 kohm, raised and lowered with 10 ns edges
vtm tms 0 pwl(0 0 {edge} 0 {edge + 10n} {vdd} {fall} {vdd} {fall + 10n} 0)
rtm tms tm 1k
* enabled: EN follows VDD through 1 kohm, from a source of its own
een ens 0 vdd 0 1
ren ens en 1k

* loads: the ADC's 2 pF, the tester on TEST
xcl out 0 cap_cmim w=36.5u l=36.5u
rtest test 0 1g
ctest test 0 10p

xdut vdd 0 inp inn ref ibias tm en out test yelta

* solver start as in the DC benches. A 1 uV band on a 0.6 V node asks reltol 1e-6; gear keeps
* the kit's MOS from stopping on 'timestep too small'
.nodeset v(xdut.nb)=0.35
.option method=gear reltol=1e-6 vntol=1e-10 noopiter
.csparam edge={edge} fall={fall} high={high} low={low} tstop={tstop} tau={tau}
.control
save v(test) v(refs) v(out) v(inp) v(inn) i(vdd) i(vpin) i(vtm)
tran 10n $&tstop

* final values: normal mode in the microsecond before the edge, test mode before the fall, balance
* after the return, then each bridge point. The tester reads against its REF source, not the pin:
* the divider's current through the 50 ohm moves the pin with OUT, and the gain is then the one
* that the transfer bench reads
let idd = i(vpin) - i(vdd)
let reading = v(test) - v(refs)
let output = v(out) - v(refs)
let vdiff = v(inp) - v(inn)
let normal_from = edge - 1u
let test_from = fall - 20*tau
let drift_from = fall - 10*tau
let return_from = high - 20*tau
let high_from = low - 20*tau
let low_from = tstop - 20*tau
meas tran idd_normal avg idd from=$&normal_from to=$&edge
meas tran final avg reading from=$&test_from to=$&fall
meas tran final_early avg reading from=$&test_from to=$&drift_from
meas tran final_late avg reading from=$&drift_from to=$&fall
meas tran idd_test avg idd from=$&test_from to=$&fall
meas tran itm_test avg i(vtm) from=$&test_from to=$&fall
meas tran out_return avg output from=$&return_from to=$&high
meas tran out_high avg output from=$&high_from to=$&low
meas tran diff_high avg vdiff from=$&high_from to=$&low
meas tran out_low avg output from=$&low_from to=$&tstop
meas tran diff_low avg vdiff from=$&low_from to=$&tstop

* each wait is the last time a signal leaves its band about its final value, inside its own phase
* (the error is masked to 0 outside it). TEST's band of 1 uV is a tenth of the 10 uV + 5% that
* the reading may differ from the normal-mode offset; OUT's 10 uV on return is 1 uV at the input;
* at a bridge point 20 uV of OUT is 0.01% of the 400 mV between the points. A failed meas keeps
* its old value, so each wait starts at a sentinel
let in_test = (time ge edge)*(time lt fall)
let in_return = (time ge fall)*(time lt high)
let in_high = (time ge high)*(time lt low)
let in_low = time ge low
let err_test = abs(reading - final)*in_test
let err_return = abs(output - out_return)*in_return
let err_high = abs(output - out_high)*in_high
let err_low = abs(output - out_low)*in_low
let band_test = 1e-6
let band_out = 10e-6
let band_point = 20e-6
let t_test = -1
let t_return = -1
let t_high = -1
let t_low = -1
meas tran t_test when err_test=$&band_test cross=last
meas tran t_return when err_return=$&band_out cross=last
meas tran t_high when err_high=$&band_point cross=last
meas tran t_low when err_low=$&band_point cross=last

* each band must hold over the last 20 tau of its phase, or the phase is too short
meas tran tail_test max err_test from=$&test_from to=$&fall
meas tran tail_return max err_return from=$&return_from to=$&high
meas tran tail_high max err_high from=$&high_from to=$&low
meas tran tail_low max err_low from=$&low_from to=$&tstop

let entered = (t_test gt edge)*(t_return gt fall)*(t_high gt high)*(t_low gt low)
let held = (tail_test lt band_test)*(tail_return lt band_out)*(tail_high lt band_point)*(tail_low lt band_point)
if entered eq 0
  echo "error: a signal never enters its band in its phase"
else
  if held eq 0
    echo "error: a signal leaves its band within the last 20 tau of its phase: the phase is too short"
  else
    let test_wait_us = 1e6*(t_test - edge)
    let test_ref_uv = 1e6*final
    let tail_drift_uv = 1e6*(final_late - final_early)
    let normal_wait_us = 1e6*(t_return - fall)
    let out_ref_normal_uv = 1e6*out_return
    let point_high_wait_us = 1e6*(t_high - high)
    let point_low_wait_us = 1e6*(t_low - low)
    let gain_vv = (out_high - out_low)/(diff_high - diff_low)
    let idd_normal_ua = 1e6*idd_normal
    let idd_test_ua = 1e6*idd_test
    let tm_pin_ua = -1e6*itm_test
    print test_wait_us test_ref_uv tail_drift_uv normal_wait_us out_ref_normal_uv
    print point_high_wait_us point_low_wait_us gain_vv
    print idd_normal_ua idd_test_ua tm_pin_ua
  end
end
.endc
.end
