* yelta_bias: the 5 uA reference diode for the tails and the stage-2 sinks, and the EN decode
.subckt yelta_bias VDD VSS IBIAS EN NB ENI

* one Un unit, two 30/10 um in series, the stack that every tail and sink unit copies at 1:1
xmn0_upper IBIAS IBIAS T0 VSS sg13_lv_nmos w=30u l=10u ng=3
xmn0_lower T0 IBIAS VSS VSS sg13_lv_nmos w=30u l=10u ng=3

* rc filter: 50 kohm (1.2/230 um) and 2 pF keep pin disturbances off NB above 1 MHz. With the
* gates of the tails and sinks on NB, this resistor sets the time constant that NB rises with from
* its power-down clamp, most of the wake: 100 kohm took 57 us at fs_hot against the bound of 50
xrf IBIAS NB VSS rppd w=1.2u l=230u
xcf NB VSS cap_cmim w=36.5u l=36.5u

* EN's weak pull-down, the TM pull-down's stack: four 0.3/10 um in series, 1.2 uA at EN = VDD
* and nothing at EN = 0, so an open pin powers the amplifier down and power-down draws no pull current
xmpd1 EN VDD PE1 VSS sg13_lv_nmos w=0.3u l=10u
xmpd2 PE1 VDD PE2 VSS sg13_lv_nmos w=0.3u l=10u
xmpd3 PE2 VDD PE3 VSS sg13_lv_nmos w=0.3u l=10u
xmpd4 PE3 VDD VSS VSS sg13_lv_nmos w=0.3u l=10u

* decode: ENB = !EN drives the NB clamp, ENI = EN buffered drives the PMOS holds in the core;
* the TM decode's sizes, minimum length, which leaks least in this kit
xmi1n ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u
xmi1p ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u
xmi2n ENI ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
xmi2p ENI ENB VDD VDD sg13_lv_pmos w=2u l=0.13u

* NB clamp, on in power-down: 1/1 um holds NB near 12 mV, far under a threshold, against the
* current that the filter brings from IBIAS, so every tail and sink is off; off, it leaks a few nA
* at ff_hot through the filter, which moves NB by under 0.5 mV, alike for every tail and sink
xmcl NB ENB VSS VSS sg13_lv_nmos w=1u l=1u

.ends yelta_bias
