* yelta_dda_chop: yelta_dda chopped at its gates and drains, PH = 0 phase 1, PH = VDD phase 2
.subckt yelta_dda_chop VDD VSS NB INP INN FB REF O1 ENI PH

* yelta_dda's devices and sizes. In phase 1 every chopper is straight and this is yelta_dda: MA1
* on INN and MB1 on FB drain into D1 through line L1, MA2 on INP and MB2 on REF into O1 through
* L2, MP3 (P3) is the diode on D1 and MP4 (P4) drives O1. In phase 2 all four are swapped: MA1 on
* INP and MB1 on REF drain into O1, MA2 on INN and MB2 on FB into D1, MP4 is the diode, MP3
* drives O1, so INP and REF still pull O1 and stage 2 sees the same sign, while the quad's and
* the mirror's mismatch turn sign with the phase. The mirror's gates stay on D1 in both phases

* pair A, Uin = 100/8 um at 5 uA: L = 8 um for gm/gds near 44 (A1 above 20),
* W/L = 12.5 keeps the drains above SA by 0.2 V at fs_hot, 800 um2 for flicker and A_VT
xma1 L1 GA1 SA VSS sg13_lv_nmos w=100u l=8u ng=10
xma2 L2 GA2 SA VSS sg13_lv_nmos w=100u l=8u ng=10

* pair B, the same unit, so gmB = gmA and the gain is set by the divider
xmb1 L1 GB1 SB VSS sg13_lv_nmos w=100u l=8u ng=10
xmb2 L2 GB2 SB VSS sg13_lv_nmos w=100u l=8u ng=10

* tails, 2 Un each: separate units so that each draws its own mismatch. The ratio of the two
* tails sets the gain (each pair's gm follows its tail), and a unit's current error is gm/Id times
* its threshold error, so Un is two 30/10 um devices in series: the 20 um stack doubles the area
* and lowers gm/Id, and its Vdsat still fits the 0.25 V the tails have at ss_cold
xmta1_upper DTA1 NB TA1 VSS sg13_lv_nmos w=30u l=10u ng=3
xmta1_lower TA1 NB VSS VSS sg13_lv_nmos w=30u l=10u ng=3
xmta2_upper DTA2 NB TA2 VSS sg13_lv_nmos w=30u l=10u ng=3
xmta2_lower TA2 NB VSS VSS sg13_lv_nmos w=30u l=10u ng=3
xmtb1_upper DTB1 NB TB1 VSS sg13_lv_nmos w=30u l=10u ng=3
xmtb1_lower TB1 NB VSS VSS sg13_lv_nmos w=30u l=10u ng=3
xmtb2_upper DTB2 NB TB2 VSS sg13_lv_nmos w=30u l=10u ng=3
xmtb2_lower TB2 NB VSS VSS sg13_lv_nmos w=30u l=10u ng=3

* power-down cuts, on at ENI = VDD, as in yelta_dda: two minimum-length 10 um switches in series
* on the drain side of every tail unit, which hold the unit's drain near VSS while ENI = 0. The
* same switch at the same current density as each of MN7's 16 units in stage 2, so their drops,
* 1.4 to 2 mV, are equal (design review R17).
* They also set the residual offset's mean. That mean is yelta_dda's own systematic offset, which
* chopping cannot remove since stage 2 and D1, O1 are not chopped: 9.4 uV here, 9.2 uV with
* yelta_dda in the same deck, and a tenth of CH_N's or CH_P's drop moves it by 0.3 uV (copies of
* the chop_residual deck without mismatch at tt, commit 06a956a). Stage 2 asks 24.5 uV of the
* input: about 12 uV from MP5's VSD (VDD - REF) over the mirror's, 11 uV from MN7 drawing its 16 Un
* at 18.5 mV less VDS than the tails (MN8, L = 3 um, rests its source under the pairs'); MP5's
* gate current on O1, net of the mirror's on D1, takes -15 uV. 1.25 um cuts, dropping 14.5 mV,
* lower the tails' VDS toward MN7's and brought tt's mean to -0.1 uV (|mean| + 3 sigma 21.9 uV,
* chop_residual, 100 samples, commit d2efbb4), but the other corners' systematic residual went from
* 8.5, 4.4, 7.0 and -7.4 uV (ss_cold, fs_hot, ff_cold, ff_hot) to -2.2, -11.4, 3.1 and -14.3 uV,
* since a switch's drop does not track MN8's source level and the gate current grows when hot: the
* worst corner from 9.4 uV (tt) to 14.3 uV (ff_hot) for a goal that stands at every corner, so not
* kept (doc/failures.rst)
xmsa1_upper SA ENI KTA1 VSS sg13_lv_nmos w=10u l=0.13u
xmsa1_lower KTA1 ENI DTA1 VSS sg13_lv_nmos w=10u l=0.13u
xmsa2_upper SA ENI KTA2 VSS sg13_lv_nmos w=10u l=0.13u
xmsa2_lower KTA2 ENI DTA2 VSS sg13_lv_nmos w=10u l=0.13u
xmsb1_upper SB ENI KTB1 VSS sg13_lv_nmos w=10u l=0.13u
xmsb1_lower KTB1 ENI DTB1 VSS sg13_lv_nmos w=10u l=0.13u
xmsb2_upper SB ENI KTB2 VSS sg13_lv_nmos w=10u l=0.13u
xmsb2_lower KTB2 ENI DTB2 VSS sg13_lv_nmos w=10u l=0.13u

* load, Up = 60/6 um at 10 uA: VSG near 0.49 V leaves the inputs 0.33 V of VDS.
* Up is kept small because the gate tunnelling current of MP5 (N Up on O1) offsets the input.
* At L = 6 um the channel-length residue, of the opposite sign, largely cancels it
xmp3 P3 D1 VDD VDD sg13_lv_pmos w=60u l=6u ng=6
xmp4 P4 D1 VDD VDD sg13_lv_pmos w=60u l=6u ng=6

* power-down holds, on at ENI = 0: D1 and O1 at VDD cut MP3 and MP4 (gates on D1) and MP5 (gate
* on O1). PH is held at 0 in power-down, so CH_P's phase-1 set ties P3 to D1 and P4 to O1 and
* both drains sit at VDD with their gates. 3/3 um, one on each node, so that their off leakage
* into D1 and O1 is the same on both and cancels through the mirror
xmh1 D1 ENI VDD VDD sg13_lv_pmos w=3u l=3u
xmh2 O1 ENI VDD VDD sg13_lv_pmos w=3u l=3u

* CH_A: INP and INN to pair A's gates, CMOS gates at mid rail. It carries no DC; its resistance is
* in series with the bridge's 2.5 kohm, so it adds thermal noise: 4/0.3 um a device, about 1 kohm
* at tt, 4 nV/rtHz an input against the bridge's 6.4. L = 0.3 um, not 0.13: the minimum length's
* higher threshold leaves a gate at mid rail 2.7 times the resistance at ss_cold (1.08 V, -40 C),
* and 0.3 um is also the least resistance at tt and fs_hot. Equal NMOS and PMOS, whose channel
* charges are of opposite sign and near in size at mid rail. Break before make
* (yelta_chop_driver), so INP never meets INN
xca1n INN A1 GA1 VSS sg13_lv_nmos w=4u l=0.3u
xca1p INN A1B GA1 VDD sg13_lv_pmos w=4u l=0.3u
xca2n INP A1 GA2 VSS sg13_lv_nmos w=4u l=0.3u
xca2p INP A1B GA2 VDD sg13_lv_pmos w=4u l=0.3u
xca3n INP A2 GA1 VSS sg13_lv_nmos w=4u l=0.3u
xca3p INP A2B GA1 VDD sg13_lv_pmos w=4u l=0.3u
xca4n INN A2 GA2 VSS sg13_lv_nmos w=4u l=0.3u
xca4p INN A2B GA2 VDD sg13_lv_pmos w=4u l=0.3u
xdrva VDD VSS PH A1 A1B A2 A2B yelta_chop_driver

* CH_B: FB and REF to pair B's gates, break before make, so FB never meets REF. Each edge moves a
* little charge from FB to REF through the switches and the gates they swap (the driver bench
* reads nearly equal and opposite charges into the two), as what an opening switch leaves on its
* gate differs between FB's side (the divider's 17.5 kohm tap) and REF's (a low-impedance
* source). It flows through the tap and reads as input offset, 2 f_chop dq R (5.5 uV for 5 fC at
* CLK 2 MHz). It grows about as the square of the width, so the switches are small: 1.5/0.3 um,
* 0.12 to 0.27 fC an edge into FB over the five corners (chb_dq_fc of benches/chop_drivers.sp,
* commit e29352a), 0.3 uV at CLK 2 MHz, with about 2.6 kohm in series with each gate at tt and
* 6.8 kohm at ss_cold. That resistance and the pair's gate put a pole in the loop: at ss_cold the
* follower's phase margin falls by 12 deg with 1.5 um, 9 deg with 2 um and 17 deg with 1 um,
* whose charge is 40% less (benches/loop.sp on yelta_core_chop, schematic). Equal NMOS and PMOS, as CH_A. No dummies: half-width dummies in
* antiphase on the FB and REF side raised the charge by half, and on the gate side left it as it
* was (doc/failures.rst)
xcb1n FB B1 GB1 VSS sg13_lv_nmos w=1.5u l=0.3u
xcb1p FB B1B GB1 VDD sg13_lv_pmos w=1.5u l=0.3u
xcb2n REF B1 GB2 VSS sg13_lv_nmos w=1.5u l=0.3u
xcb2p REF B1B GB2 VDD sg13_lv_pmos w=1.5u l=0.3u
xcb3n REF B2 GB1 VSS sg13_lv_nmos w=1.5u l=0.3u
xcb3p REF B2B GB1 VDD sg13_lv_pmos w=1.5u l=0.3u
xcb4n FB B2 GB2 VSS sg13_lv_nmos w=1.5u l=0.3u
xcb4p FB B2B GB2 VDD sg13_lv_pmos w=1.5u l=0.3u
xdrvb VDD VSS PH B1 B1B B2 B2B yelta_chop_driver

* CH_N: the pairs' drain lines L1 and L2 to D1 and O1. Each carries 10 uA in the input stack,
* which has about 0.22 V of VDS at fs_hot, at the node's level of about VDD - 0.5 V: 24/0.3 um a
* device (four 6 um fingers), about 250 ohm, under the 5 mV that the stack can give at fs_hot:
* 2.5 mV there, 3.6 mV at ss_cold, where the stack has 50 mV more, and 1.9 to 2.6 mV at the other
* corners (drop_chn_mv of benches/chop_phases.sp, commit e29352a). L = 0.3 um for the reason of
* CH_A. Make before break, so the tails always have a path: set 1 (phase 1) is on while S2 of its
* driver is low, set 2 while S1 is low. Both sets on tie D1 to O1, so the overlap is held to gate
* delays, a few ns an edge. Each set's NMOS turns on and off after its PMOS (yelta_chop_driver_late):
* the last device of the outgoing set keeps its channel charge at its own node, while what the
* others move is shared between O1 and D1 through the overlap, and at this level the NMOS holds far
* less than the PMOS
xcn1n L1 N1 D1 VSS sg13_lv_nmos w=24u l=0.3u ng=4
xcn1p L1 N1B D1 VDD sg13_lv_pmos w=24u l=0.3u ng=4
xcn2n L2 N1 O1 VSS sg13_lv_nmos w=24u l=0.3u ng=4
xcn2p L2 N1B O1 VDD sg13_lv_pmos w=24u l=0.3u ng=4
xcn3n L1 N2 O1 VSS sg13_lv_nmos w=24u l=0.3u ng=4
xcn3p L1 N2B O1 VDD sg13_lv_pmos w=24u l=0.3u ng=4
xcn4n L2 N2 D1 VSS sg13_lv_nmos w=24u l=0.3u ng=4
xcn4p L2 N2B D1 VDD sg13_lv_pmos w=24u l=0.3u ng=4
xdrvn VDD VSS PH N2B N2 N1B N1 yelta_chop_driver_late

* CH_P: MP3's and MP4's drains P3 and P4 to D1 and O1, the mirror's gates staying on D1, so the
* load's mismatch is chopped too. The same 10 uA at the same level as CH_N, so CH_N's size
* (drop_chp_mv 2.5 mV at fs_hot, 3.7 mV at ss_cold), make before break and the NMOS last for the
* same reasons.
* In power-down (PH = 0) set 1 ties P3 to D1 and P4 to O1, which the holds pull to VDD
xcp1n P3 P1 D1 VSS sg13_lv_nmos w=24u l=0.3u ng=4
xcp1p P3 P1B D1 VDD sg13_lv_pmos w=24u l=0.3u ng=4
xcp2n P4 P1 O1 VSS sg13_lv_nmos w=24u l=0.3u ng=4
xcp2p P4 P1B O1 VDD sg13_lv_pmos w=24u l=0.3u ng=4
xcp3n P3 P2 O1 VSS sg13_lv_nmos w=24u l=0.3u ng=4
xcp3p P3 P2B O1 VDD sg13_lv_pmos w=24u l=0.3u ng=4
xcp4n P4 P2 D1 VSS sg13_lv_nmos w=24u l=0.3u ng=4
xcp4p P4 P2B D1 VDD sg13_lv_pmos w=24u l=0.3u ng=4
xdrvp VDD VSS PH P2B P2 P1B P1 yelta_chop_driver_late
.ends yelta_dda_chop
