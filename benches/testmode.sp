yelta testmode: normal-mode input offset by a null search, then the offset read at TEST as follower
.include ip/core.spice
.include ip/yelta.spice

* supply
vdd vdd 0 {vdd}

* bridge: four 5 kohm arms on a supply of their own, imbalanced by vin
vbr vbr 0 {vdd}
rb1 vbr bp 5k
rb2 bp 0 5k
rb3 vbr bn 5k
rb4 bn 0 5k
vin inp bp dc 0
ein inn bn inp bp -1

* reference through 50 ohm, bias current beside 10 Mohm
vref refs 0 {vdd/2}
rref refs ref 50
ibias 0 ibias 5u
rbias ibias 0 10meg

* TM through 1 kohm, low for the null search, raised to vdd for the follower
vtm tms 0 0
rtm tms tm 1k
* enabled: EN follows VDD through 1 kohm, from a source of its own
een ens 0 vdd 0 1
ren ens en 1k

* loads: the ADC's 2 pF, the tester on TEST
xcl out 0 cap_cmim w=36.5u l=36.5u
rtest test 0 1g
ctest test 0 10p

xdut vdd 0 inp inn ref ibias tm en out test yelta

* solver start: from a cold start newton can run NB, which only gates and the bias filter's rppd
* load, to -1e13 V, where the resistor model's current saturates and a false point with OUT and O1
* near VSS converges (a few samples in 800 at -40 and 85 C). NB starts at a diode's VGS, and
* gmin stepping comes first
.nodeset v(xdut.nb)=0.35
.option reltol=1e-6 vntol=1e-10 noopiter
.control
save v(out) v(ref) v(inp) v(inn) v(test) v(vdd)

* normal mode: the input that nulls OUT - REF, +-6 mV in 2 mV steps, the crossing found by the
* chord of a straight transfer
dc vin -3m 3m 1m
let vdiff = v(inp) - v(inn)
let outref = v(out) - v(ref)
let null_input_v = 1
meas dc null_input_v find vdiff when outref=0
let vddv = v(vdd)[0]
let vos_normal = -1e6*null_input_v
set vos_normal = "$&vos_normal"
if abs(null_input_v) < 0.1

* test mode: bridge balanced, TEST - REF is the offset at the sweep's last point.
* TM is raised from 0 in four steps, so that each point starts from the last
  alter vin dc = 0
  let tmstep = vddv/4
  dc vtm 0 $&vddv $&tmstep
  let n = length(v(out)) - 1
  let vos_normal_uv = $vos_normal
  let vos_test_uv = 1e6*(v(test)[n] - v(ref)[n])
  let tg_x_drop_uv = 1e6*(v(out)[n] - v(test)[n])
  let agreement_ratio = abs(vos_test_uv - vos_normal_uv) / (10 + 0.05*abs(vos_normal_uv))
  print vos_normal_uv vos_test_uv tg_x_drop_uv agreement_ratio
else
  echo "error: no null of OUT - REF within +-6 mV at the input"
end
.endc
.end
