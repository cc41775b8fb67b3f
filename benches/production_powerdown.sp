yelta production power-down: VDD + REF pin current with EN left open and with EN low, and the wake after EN rises
.include ip/core.spice
.include ip/yelta.spice

* the tester's steps after the bridge points: the run starts settled and enabled with the bridge at
* +20 mV, as at the first point. At the edge the tester lets EN go (open: its weak pull-down must
* power the part down from VDD), at low it drives EN to 0 through 1 kohm, and at wake it drives EN
* to VDD. Each power-down phase lasts 150 us, its final current the mean of its last 10 us; the
* wake is followed for 80 us, as in the wake bench, against the bridge point's reading before the
* edge
.param edge=2u low={edge + 150u} wake={low + 150u} tstop={wake + 80u}

* supply
vdd vdd 0 {vdd}

* bridge on its own supply at +20 mV
vbr vbr 0 {vdd}
rb1 vbr bp 5k
rb2 bp 0 5k
rb3 vbr bn 5k
rb4 bn 0 5k
vin inp bp dc 10m
ein inn bn inp bp -1

* reference through 50 ohm from the tester's source, whose current is read; the chip's 5 uA still
* pushed into IBIAS, not the IP's draw; normal mode
vref refs 0 {vdd/2}
rref refs ref 50
ibias 0 ibias 5u
rbias ibias 0 10meg
vtm tms 0 0
rtm tms tm 1k

* EN's driver: VDD, then 0 (moved while EN is open), then VDD again, 10 ns edges, through 1 kohm.
* ben is the 1 kohm times a gate that opens it: no current at all while gate = 0, the pin left
* unconnected, so only the pull-down and leakage move EN
ven ens 0 pwl(0 {vdd} {low - 1u} {vdd} {low - 1u + 10n} 0 {wake} 0 {wake + 10n} {vdd})
vgate gate 0 pwl(0 1 {edge} 1 {edge + 10n} 0 {low} 0 {low + 10n} 1)
ben ens en i = v(ens, en)*v(gate)/1k

* loads: the ADC's 2 pF, the tester on TEST
xcl out 0 cap_cmim w=36.5u l=36.5u
rtest test 0 1g
ctest test 0 10p

xdut vdd 0 inp inn ref ibias tm en out test yelta

* solver start as in the DC benches; gear keeps the kit's MOS from stopping on 'timestep too small'
.nodeset v(xdut.nb)=0.35
.option method=gear reltol=1e-5
.csparam edge={edge} low={low} wake={wake} tstop={tstop}
.control
save v(out) v(refs) v(en) i(vdd) i(vref)
tran 100n $&tstop

* the IP's draw: into the VDD pin, plus what it draws out of the tester's REF source (what the
* chip's REF buffer would feed). Current that the IP pushes into REF came from VDD and is counted
* there, so it takes nothing off: OUT pulled up in power-down sends VDD's current into REF through
* the divider, and a plain sum would cancel it. OUT against the tester's REF source, as in the
* production bench
let ivdd = -i(vdd)
let iref = -i(vref)
let ipd = ivdd + iref*(iref gt 0)
let output = v(out) - v(refs)
let on_from = edge - 1u
let open_from = low - 10u
let low_from = wake - 10u
meas tran out_on avg output from=$&on_from to=$&edge
meas tran i_open avg ipd from=$&open_from to=$&low
meas tran i_low avg ipd from=$&low_from to=$&wake
meas tran i_low_vdd avg ivdd from=$&low_from to=$&wake
meas tran i_low_ref avg iref from=$&low_from to=$&wake
meas tran en_open avg v(en) from=$&open_from to=$&low
meas tran out_off avg output from=$&low_from to=$&wake

* each wait is the last time a signal leaves its band about its final value, inside its own phase
* (the error is masked to 0 outside it). The current's band is 1 nA, a tenth of the tester's
* 10 nA; OUT's is 0.2 mV (the wake row's band) about its reading before the edge, which the
* tester holds from the first point. A failed meas keeps its old value, so each wait starts at a
* sentinel
let in_open = (time ge edge)*(time lt low)
let in_low = (time ge low)*(time lt wake)
let in_wake = time ge wake
let err_open = abs(ipd - i_open)*in_open
let err_low = abs(ipd - i_low)*in_low
let err_wake = abs(output - out_on)*in_wake
let band_i = 1n
let band_out = 0.2m
let t_open = -1
let t_low = -1
let t_wake = -1
meas tran t_open when err_open=$&band_i cross=last
meas tran t_low when err_low=$&band_i cross=last
meas tran t_wake when err_wake=$&band_out cross=last

* each band must hold over the last 50 us of its power-down phase and the last 10 us of the wake
let open_tail = low - 50u
let low_tail = wake - 50u
let wake_tail = tstop - 10u
meas tran tail_open max err_open from=$&open_tail to=$&low
meas tran tail_low max err_low from=$&low_tail to=$&wake
meas tran tail_wake max err_wake from=$&wake_tail to=$&tstop

* EN low after EN open may find the current already in its band: its wait is then 0
if t_low lt low
  let t_low = low
end
let entered = (t_open gt edge)*(t_wake gt wake)
let held = (tail_open lt band_i)*(tail_low lt band_i)*(tail_wake lt band_out)
if entered eq 0
  echo "error: the current with EN open or OUT after EN rises never enters its band in its phase"
else
  if held eq 0
    echo "error: a signal leaves its band near the end of its phase: the phase is too short"
  else
    let pd_open_na = 1e9*i_open
    let pd_low_na = 1e9*i_low
    let pd_low_vdd_na = 1e9*i_low_vdd
    let pd_low_ref_na = 1e9*i_low_ref
    let pd_open_wait_us = 1e6*(t_open - edge)
    let pd_low_wait_us = 1e6*(t_low - low)
    let pd_wake_us = 1e6*(t_wake - wake)
    let pd_en_open_mv = 1000*en_open
    let pd_out_ref_mv = 1000*out_off
    let pd_on_out_ref_mv = 1000*out_on
    print pd_open_na pd_low_na pd_open_wait_us pd_low_wait_us pd_wake_us
    print pd_low_vdd_na pd_low_ref_na pd_en_open_mv pd_out_ref_mv pd_on_out_ref_mv
  end
end
.endc
.end
