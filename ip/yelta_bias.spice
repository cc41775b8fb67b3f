* yelta_bias: the 5 uA reference diode for the tails and the stage-2 sinks
.subckt yelta_bias VDD VSS IBIAS NB

* vdd unused, kept for the port order of the other blocks

* one Un unit, two 30/10 um in series, the stack that every tail and sink unit copies at 1:1
xmn0_upper IBIAS IBIAS T0 VSS sg13_lv_nmos w=30u l=10u ng=3
xmn0_lower T0 IBIAS VSS VSS sg13_lv_nmos w=30u l=10u ng=3

* rc filter: 100 kohm and 2 pF keep pin disturbances off NB above 1 MHz
xrf IBIAS NB VSS rppd w=1.2u l=460u
xcf NB VSS cap_cmim w=36.5u l=36.5u

* wire loads
xwib IBIAS VSS cparasitic c=2f
xwnb NB VSS cparasitic c=20f
xwt0 T0 VSS cparasitic c=2f
.ends yelta_bias
