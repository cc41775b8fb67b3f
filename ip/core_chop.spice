* yelta_core_chop: the chopped input stage and yelta's half-circuit output stage, unchopped
.subckt yelta_core_chop VDD VSS NB INP INN FB REF OUT TON TONB ENI PH
xdda VDD VSS NB INP INN FB REF O1 ENI PH yelta_dda_chop
xstage2 VDD VSS NB REF O1 OUT TON TONB ENI yelta_stage2
.ends yelta_core_chop
