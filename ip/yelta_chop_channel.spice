* yelta_chop_channel: yelta_chop without its sequencer, the chopper's phase PH an input. The same
* bias, divider, test-mode blocks and core as yelta, the core's DDA chopped. yelta_chop adds the
* sequencer that drives PH; the DC, AC and noise benches hold PH at a level, since no logic acts in
* those runs, and the cross-check drives it from the sequencer's cells in SPICE, so every bench
* simulates the same wiring
.subckt yelta_chop_channel VDD VSS INP INN REF IBIAS TM EN OUT TEST ENI PH
xbias VDD VSS IBIAS EN NB ENI yelta_bias
xcore VDD VSS NB INP INN FB REF OUT TON TONB ENI PH yelta_core_chop
xdivider OUT TAP REF VSS yelta_divider
xtestmode VDD VSS TM TAP OUT FB TEST TON TONB yelta_testmode
.ends yelta_chop_channel
