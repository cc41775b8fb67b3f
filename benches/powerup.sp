yelta powerup: supply current and OUT settling after the supplies ramp from 0, normal mode, bridge balanced
.include ip/core.spice
.include ip/yelta.spice

* the supplies ramp in 10 us and hold 200 us; the final values are the means of the last 5 us. NB
* settles through the bias filter's 100 kohm into the gates of every tail and sink, about 10 us a
* time constant, so the hold is long
.param ramp=10u tstop={ramp + 200u}

* supply, bridge supply and reference ramp from 0
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vbr vbr 0 pwl(0 0 {ramp} {vdd})
vref refs 0 pwl(0 0 {ramp} {vdd/2})
rref refs ref 50

* bridge balanced
rb1 vbr inp 5k
rb2 inp 0 5k
rb3 vbr inn 5k
rb4 inn 0 5k

* bias current beside 10 Mohm through a probe at the pin, normal mode
ibias 0 ibs 5u
rbias ibs 0 10meg
vpin ibs ibias 0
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

* OUT's band of 10 uV on a 0.6 V node asks reltol 1e-6, as in the production bench
.option method=gear reltol=1e-6 vntol=1e-10 noopiter
.csparam ramp={ramp} tstop={tstop}
.control
save v(out) v(ref) i(vdd) i(vpin)
tran 10n $&tstop

let idd = i(vpin) - i(vdd)
let output = v(out) - v(ref)
let final_from = tstop - 5u
meas tran idd_final avg idd from=$&final_from to=$&tstop
meas tran out_final avg output from=$&final_from to=$&tstop

* the wait: the later of the last times that the supply current leaves 0.1 uA (a tenth of the
* tester's 1 uA) and OUT - REF leaves 10 uV (1 uV at the input) about their final values. A failed
* meas keeps its old value, so each starts at a sentinel
let err_idd = abs(idd - idd_final)
let err_out = abs(output - out_final)
let band_idd = 0.1e-6
let band_out = 10e-6
let t_idd = -1
let t_out = -1
meas tran t_idd when err_idd=$&band_idd cross=last
meas tran t_out when err_out=$&band_out cross=last
let tail_from = tstop - 50u
meas tran tail_idd max err_idd from=$&tail_from to=$&tstop
meas tran tail_out max err_out from=$&tail_from to=$&tstop

if (t_idd lt ramp) or (t_out lt ramp)
  echo "error: the supply current or OUT never enters its band after the ramp"
else
  if (tail_idd ge band_idd) or (tail_out ge band_out)
    echo "error: the supply current or OUT leaves its band within the last 50 us: the hold is too short"
  else
    let power_wait_us = 1e6*(t_idd - ramp)
    if t_out > t_idd
      let power_wait_us = 1e6*(t_out - ramp)
    end
    let idd_wait_us = 1e6*(t_idd - ramp)
    let out_wait_us = 1e6*(t_out - ramp)
    let idd_ua = 1e6*idd_final
    let out_ref_uv = 1e6*out_final
    print power_wait_us idd_wait_us out_wait_us idd_ua out_ref_uv
  end
end
.endc
.end
