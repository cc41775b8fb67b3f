yelta supply: VDD, IBIAS and REF currents in normal mode, bridge balanced, after the supply settles
.include ip/core.spice
.include ip/yelta.spice

* supply ramps in 1 us, then settles
vdd vdd 0 pwl(0 0 1u {vdd})

* bridge balanced
vbr vbr 0 {vdd}
rb1 vbr inp 5k
rb2 inp 0 5k
rb3 vbr inn 5k
rb4 inn 0 5k

* reference, bias through a probe at the pin, normal mode
vref refs 0 {vdd/2}
rref refs ref 50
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

.option method=gear reltol=1e-4
.control
save i(vdd) i(vpin) i(vref)
tran 10n 40u
meas tran ivdd avg i(vdd) from=36u to=40u
meas tran ipin avg i(vpin) from=36u to=40u
meas tran iref avg i(vref) from=36u to=40u
let idd_ua = 1e6*(ipin - ivdd)
let ivdd_ua = -1e6*ivdd
let ibias_ua = 1e6*ipin

* REF's current beside the row's: what the IP draws from the chip's reference buffer, negative where
* the divider pushes current into REF (that current came from VDD and is counted there)
let iref_ua = -1e6*iref
print idd_ua ivdd_ua ibias_ua iref_ua
.endc
.end
