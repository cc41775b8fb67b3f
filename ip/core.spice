* yelta_core: input stage and half-circuit output stage, the drawn unit
.subckt yelta_core VDD VSS NB INP INN FB REF OUT TON TONB ENI
xdda VDD VSS NB INP INN FB REF O1 ENI yelta_dda
xstage2 VDD VSS NB REF O1 OUT TON TONB ENI yelta_stage2
.ends yelta_core
