* yelta_chop: the chopped variant, yelta's pins plus CLK in and PHASE out. The same bias,
* divider, test-mode blocks and stage 2 as yelta; the DDA is chopped at CLK/64 by the sequencer
.subckt yelta_chop VDD VSS INP INN REF IBIAS TM EN CLK OUT TEST PHASE
xbias VDD VSS IBIAS EN NB ENI yelta_bias
xcore VDD VSS NB INP INN FB REF OUT TON TONB ENI PH yelta_core_chop
xdivider OUT TAP REF VSS yelta_divider
xtestmode VDD VSS TM TAP OUT FB TEST TON TONB yelta_testmode
* the sequencer takes the decoded enable, so an open EN pin (pulled low in the bias) holds it in reset
xseq VDD VSS CLK ENI PH PHASE yelta_sequencer
.ends yelta_chop
