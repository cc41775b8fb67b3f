* yelta_testmode: TM decode and the three transmission gates of the feedback and test paths
.subckt yelta_testmode VDD VSS TM TAP OUT FB TEST TON TONB

* weak pull-down, two 0.5/10 um in series: TM left open selects normal mode
xmpd1 TM VDD PD VSS sg13_lv_nmos w=0.5u l=10u
xmpd2 PD VDD VSS VSS sg13_lv_nmos w=0.5u l=10u

* decode: TONB = !TM, TON = TM
xmi1n TONB TM VSS VSS sg13_lv_nmos w=1u l=0.13u
xmi1p TONB TM VDD VDD sg13_lv_pmos w=2u l=0.13u
xmi2n TON TONB VSS VSS sg13_lv_nmos w=1u l=0.13u
xmi2p TON TONB VDD VDD sg13_lv_pmos w=2u l=0.13u

* TG_N, TAP to FB in normal mode: 10/0.5 um pairs, about 0.5 kohm at mid rail
xtnn TAP TONB FB VSS sg13_lv_nmos w=10u l=0.5u ng=2
xtnp TAP TON FB VDD sg13_lv_pmos w=10u l=0.5u ng=2

* TG_T, OUT to FB in test mode
xttn OUT TON FB VSS sg13_lv_nmos w=10u l=0.5u ng=2
xttp OUT TONB FB VDD sg13_lv_pmos w=10u l=0.5u ng=2

* TG_X, OUT to TEST in test mode: under 1 kohm against the tester's 1 Gohm
xtxn OUT TON TEST VSS sg13_lv_nmos w=10u l=0.5u ng=2
xtxp OUT TONB TEST VDD sg13_lv_pmos w=10u l=0.5u ng=2

* wire loads
xwfb FB VSS cparasitic c=20f
xwtm TM VSS cparasitic c=2f
xwton TON VSS cparasitic c=2f
xwtonb TONB VSS cparasitic c=2f
xwtest TEST VSS cparasitic c=2f
xwpd PD VSS cparasitic c=2f
.ends yelta_testmode
