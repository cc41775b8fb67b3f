yelta production: the offset read at TEST after TM rises, the tester's wait, supply current in both modes
.include ip/core.spice
.include ip/yelta.spice

* timing in follower time constants: tau is 1/(2 pi fc) at the follower's lowest crossover over the
* corners (fs_hot), rounded up. The run ends 100 tau after the edge and the final value is the mean
* of the last 20 tau
.param tau=250n edge=2u
.param tstop={edge + 100*tau}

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

* TM through 1 kohm, raised with a 10 ns edge once the normal-mode current has been read
vtm tms 0 pwl(0 0 {edge} 0 {edge + 10n} {vdd})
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
.csparam edge={edge} tstop={tstop} tau={tau}
.control
save v(test) v(ref) i(vdd) i(vpin) i(vtm)
tran 10n $&tstop

* normal mode, the microsecond before the edge
let normal_from = edge - 1u
meas tran ivdd_normal avg i(vdd) from=$&normal_from to=$&edge
meas tran ipin_normal avg i(vpin) from=$&normal_from to=$&edge

* test mode: the final value and the current over the last 20 tau, its drift over the last 10
let reading = v(test) - v(ref)
let final_from = tstop - 20*tau
let drift_from = tstop - 10*tau
meas tran final avg reading from=$&final_from to=$&tstop
meas tran final_early avg reading from=$&final_from to=$&drift_from
meas tran final_late avg reading from=$&drift_from to=$&tstop
meas tran ivdd_test avg i(vdd) from=$&final_from to=$&tstop
meas tran ipin_test avg i(vpin) from=$&final_from to=$&tstop
meas tran itm_test avg i(vtm) from=$&final_from to=$&tstop

* the tester's wait: the last time TEST leaves a band of 1 uV about its final value. The reading
* may differ from the normal-mode offset by 10 uV + 5%, so the band is a tenth of that budget at
* the smallest offset. A failed meas keeps its old value, so the wait starts at a sentinel
let band = 1e-6
let err = abs(reading - final)
let entered = -1
meas tran entered when err=$&band cross=last
meas tran err_tail max err from=$&final_from to=$&tstop
if entered < edge
  echo "error: TEST never crosses its band after the TM edge"
else
  if err_tail >= band
    echo "error: TEST leaves its band within the last 20 tau: the tail is too short"
  else
    let test_wait_us = 1e6*(entered - edge)
    let test_ref_uv = 1e6*final
    let tail_drift_uv = 1e6*(final_late - final_early)
    let idd_normal_ua = 1e6*(ipin_normal - ivdd_normal)
    let idd_test_ua = 1e6*(ipin_test - ivdd_test)
    let tm_pin_ua = -1e6*itm_test
    print test_wait_us test_ref_uv tail_drift_uv idd_normal_ua idd_test_ua tm_pin_ua
  end
end
.endc
.end
