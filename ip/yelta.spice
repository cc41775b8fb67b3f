* yelta: gain-10 bridge instrumentation amplifier
.subckt yelta VDD VSS INP INN REF IBIAS TM EN OUT TEST
xbias VDD VSS IBIAS EN NB ENI yelta_bias
xcore VDD VSS NB INP INN FB REF OUT TON TONB ENI yelta_core
xdivider OUT TAP REF VSS yelta_divider
xtestmode VDD VSS TM TAP OUT FB TEST TON TONB yelta_testmode
.ends yelta
