yelta testmode switch: on-resistance of TG_X from OUT to TEST in test mode, at the rated TEST load

* supply
vdd vdd 0 {vdd}

* test mode: TM driven to VDD through 1 kohm
vtm tms 0 {vdd}
rtm tms tm 1k

* OUT held at mid-rail, where the two devices of the gate together conduct least
vout out 0 {vdd/2}

* normal-mode side: TAP through the divider's 17.5 kohm to mid-rail, FB on the 2.6 pF of
* pair B's gates
vtap taps 0 {vdd/2}
rtap taps tap 17.5k
cfb fb 0 2.6p

* TEST: the tester's 1 Gohm || 10 pF, and a current drawn out of TEST, 0 then 1 uA; the
* difference of the two drops is the resistance, free of the junctions' leakage
rtest test 0 1g
ctest test 0 10p
iread test 0 dc 0

xdut vdd 0 tm tap out fb test ton tonb yelta_testmode

* the 1 uA reads a drop of a few hundred uV: node voltages to well under 1 uV
.option reltol=1e-6 vntol=1e-10
.control
save v(out) v(test)
dc iread 0 1u 1u
let tgx_ron_ohm = (v(test)[0] - v(test)[1]) / 1u
print tgx_ron_ohm
.endc
.end
