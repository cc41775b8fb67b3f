* yelta_bias: the 5 uA reference diode for the tails and the stage-2 sinks
* Ports: VDD, VSS supply; IBIAS takes 5 uA from outside (about 0.4 V); NB the tail and sink
* bias, 1:1 of each Un unit. VDD is unused: the pin keeps the block's port order of the plan
.subckt yelta_bias VDD VSS IBIAS NB

* one Un unit, the device that every tail and sink unit copies at 1:1
xmn0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=30u l=10u ng=3

* rc filter: 100 kohm and 2 pF keep pin disturbances off NB above 1 MHz
xrf IBIAS NB VSS rppd w=1.2u l=460u
xcf NB VSS cap_cmim w=36.5u l=36.5u

* wire loads
xwib IBIAS VSS cparasitic c=2f
xwnb NB VSS cparasitic c=20f
.ends yelta_bias
