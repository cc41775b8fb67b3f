yelta production: the offset read at TEST after TM rises, the tester's waits, supply current in both modes
.include ip/core.spice
.include ip/yelta.spice

* timing in follower time constants: tau is 1/(2 pi fc) at the follower's lowest crossover over the
* corners (fs_hot), rounded up. TM falls 100 tau after it rises and the run ends 100 tau later; each
* mode's final value is the mean of its last 20 tau
.param tau=250n edge=2u
.param fall={edge + 100*tau} tstop={edge + 200*tau}

* supply
vdd vdd 0 {vdd}

* bridge balanced on its own supply
vbr vbr 0 {vdd}
rb1 vbr inp 5k
rb2 inp 0 5k
rb3 vbr inn 5k
rb4 inn 0 5k

* reference through 50 ohm, bias current beside 10 Mohm through a probe at the pin
vref refs 0 {vdd/2}
rref refs ref 50
ibias 0 ibs 5u
rbias ibs 0 10meg
vpin ibs ibias 0

* TM through 1 kohm, raised with a 10 ns edge once the normal-mode current has been read, and
* lowered again with a 10 ns edge
vtm tms 0 pwl(0 0 {edge} 0 {edge + 10n} {vdd} {fall} {vdd} {fall + 10n} 0)
rtm tms tm 1k

* loads: the ADC's 2 pF, the tester on TEST
xcl out 0 cap_cmim w=36.5u l=36.5u
rtest test 0 1g
ctest test 0 10p

xdut vdd 0 inp inn ref ibias tm out test yelta

* solver start as in the DC benches. A 1 uV band on a 0.6 V node asks reltol 1e-6; gear keeps
* the kit's MOS from stopping on 'timestep too small'
.nodeset v(xdut.nb)=0.35
.option method=gear reltol=1e-6 vntol=1e-10 noopiter
.csparam edge={edge} fall={fall} tstop={tstop} tau={tau}
.control
save v(test) v(ref) v(out) i(vdd) i(vpin) i(vtm)
tran 10n $&tstop

* normal mode, the microsecond before the edge
let normal_from = edge - 1u
meas tran ivdd_normal avg i(vdd) from=$&normal_from to=$&edge
meas tran ipin_normal avg i(vpin) from=$&normal_from to=$&edge

* test mode: the final value and the current over its last 20 tau, its drift over the last 10
let reading = v(test) - v(ref)
let final_from = fall - 20*tau
let drift_from = fall - 10*tau
meas tran final avg reading from=$&final_from to=$&fall
meas tran final_early avg reading from=$&final_from to=$&drift_from
meas tran final_late avg reading from=$&drift_from to=$&fall
meas tran ivdd_test avg i(vdd) from=$&final_from to=$&fall
meas tran ipin_test avg i(vpin) from=$&final_from to=$&fall
meas tran itm_test avg i(vtm) from=$&final_from to=$&fall

* back in normal mode: OUT - REF over the last 20 tau
let output = v(out) - v(ref)
let return_from = tstop - 20*tau
meas tran final_normal avg output from=$&return_from to=$&tstop

* the tester's wait: the last time TEST leaves a band of 1 uV about its final value. The reading
* may differ from the normal-mode offset by 10 uV + 5%, so the band is a tenth of that budget at
* the smallest offset. The error is masked to 0 after TM falls. A failed meas keeps its old value,
* so each wait starts at a sentinel
let band = 1e-6
let err = abs(reading - final)*(time lt fall)
let entered = -1
meas tran entered when err=$&band cross=last
meas tran err_tail max err from=$&final_from to=$&fall

* the return: OUT - REF within 10 uV of its final value, 1 uV at the input
let band_normal = 10e-6
let err_normal = abs(output - final_normal)*(time gt fall)
let returned = -1
meas tran returned when err_normal=$&band_normal cross=last
meas tran err_normal_tail max err_normal from=$&return_from to=$&tstop

if entered < edge or returned < fall
  echo "error: TEST or OUT never crosses its band after a TM edge"
else
  if err_tail >= band or err_normal_tail >= band_normal
    echo "error: TEST or OUT leaves its band within the last 20 tau: the tail is too short"
  else
    let test_wait_us = 1e6*(entered - edge)
    let test_ref_uv = 1e6*final
    let tail_drift_uv = 1e6*(final_late - final_early)
    let normal_wait_us = 1e6*(returned - fall)
    let out_ref_normal_uv = 1e6*final_normal
    let idd_normal_ua = 1e6*(ipin_normal - ivdd_normal)
    let idd_test_ua = 1e6*(ipin_test - ivdd_test)
    let tm_pin_ua = -1e6*itm_test
    print test_wait_us test_ref_uv tail_drift_uv normal_wait_us out_ref_normal_uv
    print idd_normal_ua idd_test_ua tm_pin_ua
  end
end
.endc
.end
