yelta channel: power-up from 0 V, then bridge steps to +20 mV and -20 mV, error 20 us after each
.include ip/core.spice
.include ip/yelta.spice

* supply, bridge supply and reference ramp from 0 in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vbr vbr 0 pwl(0 0 10u {vdd})
vref refs 0 pwl(0 0 10u {vdd/2})
rref refs ref 50

* bridge; vin steps the differential input to +20 mV at 30 us and -20 mV at 51 us
rb1 vbr bp 5k
rb2 bp 0 5k
rb3 vbr bn 5k
rb4 bn 0 5k
vin inp bp pwl(0 0 30u 0 30.1u 10m 51u 10m 51.1u -10m)
ein inn bn inp bp -1

* bias, normal mode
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

.option method=gear reltol=1e-4
.control
save v(out) v(ref) v(inp) v(inn)
tran 20n 71.1u
let err = v(out) - v(ref) - 10*(v(inp) - v(inn))
meas tran err_start find err at=29u
meas tran err_high find err at=50.1u
meas tran err_low find err at=71.1u
let start_error_mv = 1000*abs(err_start)
let high_error_mv = 1000*abs(err_high)
let low_error_mv = 1000*abs(err_low)
let settled_error_mv = high_error_mv
if low_error_mv > high_error_mv
  let settled_error_mv = low_error_mv
end
print start_error_mv high_error_mv low_error_mv settled_error_mv
.endc
.end
