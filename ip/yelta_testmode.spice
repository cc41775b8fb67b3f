* yelta_testmode: TM decode and the three transmission gates of the feedback and test paths
.subckt yelta_testmode VDD VSS TM TAP OUT FB TEST TON TONB

* weak pull-down, four 0.3/10 um in series, 1.2 uA at TM = VDD: TM left open selects normal mode
xmpd1 TM VDD PD1 VSS sg13_lv_nmos w=0.3u l=10u
xmpd2 PD1 VDD PD2 VSS sg13_lv_nmos w=0.3u l=10u
xmpd3 PD2 VDD PD3 VSS sg13_lv_nmos w=0.3u l=10u
xmpd4 PD3 VDD VSS VSS sg13_lv_nmos w=0.3u l=10u

* decode: TONB = !TM, TON = TM, minimum length, which leaks least in this kit
xmi1n TONB TM VSS VSS sg13_lv_nmos w=1u l=0.13u
xmi1p TONB TM VDD VDD sg13_lv_pmos w=2u l=0.13u
xmi2n TON TONB VSS VSS sg13_lv_nmos w=1u l=0.13u
xmi2p TON TONB VDD VDD sg13_lv_pmos w=2u l=0.13u

* the gates pass mid rail. L = 0.3 um: at 0.13 um the threshold is so high that a gate
* reaches 30 kohm at ss_cold, and longer devices leak more off and draw more gate current.
* gate and junction current into FB and TAP flows through the divider's 17.5 kohm and
* shifts the normal-mode offset only, by a few uV where the leakage is highest (hot, 1.32 V)

* TG_N, TAP to FB in normal mode: 330 ohm typical, 850 ohm at ss_cold, in series with the feedback gate
xtnn TAP TONB FB VSS sg13_lv_nmos w=12u l=0.3u ng=2
xtnp TAP TON FB VDD sg13_lv_pmos w=12u l=0.3u ng=2

* TG_T, OUT to FB in test mode: the size of TG_N, a pole beyond 70 MHz on the 2.6 pF pair-B gate
xttn OUT TON FB VSS sg13_lv_nmos w=12u l=0.3u ng=2
xttp OUT TONB FB VDD sg13_lv_pmos w=12u l=0.3u ng=2

* TG_X, OUT to TEST in test mode: 230 ohm typical, 570 ohm at ss_cold, under 1 kohm against
* the tester's 1 Gohm; 8 um fingers for the least resistance per width
xtxn OUT TON TEST VSS sg13_lv_nmos w=16u l=0.3u ng=2
xtxp OUT TONB TEST VDD sg13_lv_pmos w=16u l=0.3u ng=2
.ends yelta_testmode
