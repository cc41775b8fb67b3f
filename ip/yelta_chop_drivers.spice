* yelta_chop_driver: the two gate phases of one chopper's switch sets, from the phase PH
.subckt yelta_chop_driver VDD VSS PH S1 S1B S2 S2B

* S1 (S1B its complement) is high in phase 1 (PH = 0), S2 (S2B) in phase 2. Each side's NOR waits
* for the other side's last gate, S1 or S2 (the second of its inverter pair), to fall, so S1 and
* S2 are never high together, nor S1B and S2B low together. A chopper gated S1/S1B (set 1) and
* S2/S2B (set 2) breaks before it makes (CH_A, CH_B). A chopper gated the other way round, set 1's
* NMOS on S2B and its PMOS on S2, set 2's on S1B and S1, makes before it breaks (CH_N and CH_P,
* through yelta_chop_driver_late below, which takes S1B and S2B one inverter later): one
* set is on while S2 is low, the other while S1 is low, and the two are never low together. Both
* margins are the same delays: the NOR that turns a side on and that side's first inverter.
* In power-down the sequencer's reset holds PH at 0, so every gate here is static and draws only
* leakage: four drivers, so the widths are small. NMOS at the minimum length, which leaks least
* in this kit; PMOS at 0.2 um, which leaks a third of the minimum length's at ff, 85 C

* PH from a dac_bridge, an edge of 0.1 to 1 ns: one inverter squares it, a second gives its
* complement, so each side's NOR sees a clean edge
xmi1n PHB PH VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmi1p PHB PH VDD VDD sg13_lv_pmos w=1u l=0.2u
xmi2n PHD PHB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmi2p PHD PHB VDD VDD sg13_lv_pmos w=1u l=0.2u

* side 1, on while PH = 0: Q1 = NOR(PHD, S2), S1B = !Q1, S1 = !S1B. The NOR's series PMOS are
* weak, 0.5/0.5 um: they set how late a side turns on once the other is off, which is the dead
* time of CH_A and CH_B (about half a ns at tt, far under 1% of the period) and the overlap of
* CH_N and CH_P (about 2 ns, far under 12 ns); the NMOS that turn a side off stay fast
xmq1na Q1 PHD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmq1nb Q1 S2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmq1pa Q1P PHD VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xmq1pb Q1 S2 Q1P VDD sg13_lv_pmos w=0.5u l=0.5u

* side 2, on while PH = VDD: Q2 = NOR(PHB, S1), S2B = !Q2, S2 = !S2B
xmq2na Q2 PHB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmq2nb Q2 S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmq2pa Q2P PHB VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xmq2pb Q2 S1 Q2P VDD sg13_lv_pmos w=0.5u l=0.5u

* output inverters: each drives one polarity of one switch set, at most two 24/0.3 um gates in
* CH_N and CH_P (14 um2), within a few ns at ss_cold, the slowest; PMOS twice the NMOS for equal
* edges. Twice these widths with minimum-length PMOS took 1 ns off the overlap at ss_cold and
* added 75 nA to the power-down current at ff_hot
xms1bn S1B Q1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xms1bp S1B Q1 VDD VDD sg13_lv_pmos w=1u l=0.2u
xms1n S1 S1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xms1p S1 S1B VDD VDD sg13_lv_pmos w=1u l=0.2u
xms2bn S2B Q2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xms2bp S2B Q2 VDD VDD sg13_lv_pmos w=1u l=0.2u
xms2n S2 S2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xms2p S2 S2B VDD VDD sg13_lv_pmos w=1u l=0.2u
.ends yelta_chop_driver

* yelta_chop_driver_late: yelta_chop_driver with its NMOS gates one inverter later, for CH_N and CH_P
.subckt yelta_chop_driver_late VDD VSS PH S1 S1B S2 S2B

* S1 and S2 as in yelta_chop_driver; S1B and S2B from a third inverter on S1 and S2, so in each
* switch set of a make-before-break chopper the NMOS turns on and off after the PMOS. Both sets
* conduct through each edge, tying D1 to O1, and charge that a switch moves while the other set
* still conducts is shared by the two nodes' capacitances (MP5's gate on O1, about four times the
* mirror's gates on D1); only what the last device of the outgoing set leaves at turn-off stays with
* the node that it came from. At VDD - 0.5 V the PMOS holds far more channel charge than the NMOS
* (0.7 V against 0.5 V of gate drive, the NMOS's threshold raised by its body), so with the PMOS
* last each edge moved charge from O1 to D1, which the loop held as input offset: 7.6 uV at CLK
* 1 MHz and 15.2 uV at 2 MHz beside the DC method (chop_dc_check, commit b0871ec). With the NMOS
* last, what stays is its own small charge: 0.90 uV at 1 MHz and 1.76 uV at 2 MHz, of the other
* sign (chop_dc_check, commit b35596c). At DC every gate sits where it did, so the switches' drops
* and the DC method's offset are unchanged (drop_chn_mv 2.50 mV and drop_chp_mv 2.53 mV at fs_hot,
* benches/chop_phases.sp on commit b35596c); the make margin and overlap keep their delays, 0.53 ns
* and 2.05 ns an edge at ss_cold (chop_drivers, commit b35596c)
xdrv VDD VSS PH S1 S1E S2 S2E yelta_chop_driver

* the third inverters, the output inverters' sizes: each drives the two NMOS gates of one set
xml1n S1B S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xml1p S1B S1 VDD VDD sg13_lv_pmos w=1u l=0.2u
xml2n S2B S2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xml2p S2B S2 VDD VDD sg13_lv_pmos w=1u l=0.2u
.ends yelta_chop_driver_late
