* yelta_chop: the chopped variant, yelta's pins plus CLK in and PHASE out. The same bias,
* divider, test-mode blocks and stage 2 as yelta (yelta_chop_channel); the DDA is chopped at
* CLK/64 by the sequencer
.subckt yelta_chop VDD VSS INP INN REF IBIAS TM EN CLK OUT TEST PHASE
xchannel VDD VSS INP INN REF IBIAS TM EN OUT TEST ENI PH yelta_chop_channel
* the sequencer takes the decoded enable, so an open EN pin (pulled low in the bias) holds it in reset
xseq VDD VSS CLK ENI PH PHASE yelta_sequencer
.ends yelta_chop
