* yelta_stage2: half-circuit output stage, N = 8 copies of the O1 half of yelta_dda
.subckt yelta_stage2 VDD VSS NB REF O1 OUT TON TONB ENI

* MP5, 8 Up (60/6 um, 10/6 um fingers): the load's density, so VSG(MP5) = VSG(MP4) and O1
* rests at D1; N = 8 gives 80 uA and A2 near 120 into the divider, and no more, since the gate
* current of each Up into O1 adds input offset (doc/failures.rst)
xmp5 OUT O1 VDD VDD sg13_lv_pmos w=480u l=6u ng=48

* MN8, 16 Uin's width per length (W/L 200, 10/3 um fingers) with its gate at REF: the input
* devices' density, so S8 sits at the pair sources. L = 3 um, not Uin's 8 um: at OUT = REF - 200 mV
* MN8 is in triode (VDS = VGS8 - 200 mV, 24 mV at ff_hot) and its channel loads OUT. At L = 8 um
* (12800 um2 of gate) the gain-10 phase margin fell to 39 deg there; it follows the gate area,
* and 1800 um2 keeps it clear of 55 deg. The shorter MN8 rests S8 15 to 21 mV under the pair
* sources over the five corners (18.6 mV at tt; the chopped variant's residual deck on the
* schematic, commit 06a956a), so MN7 draws its current at that much less VDS than the tails: about
* 11 uV of systematic offset at tt, within the row sys_offset with the rest. MN8's mismatch reaches
* the input only through MN7's VDS, divided by A1
xmn8 OUT REF S8 VSS sg13_lv_nmos w=600u l=3u ng=60

* MN7, 16 Un (two 30/10 um in series, 10/10 um fingers): the tails' stack and density, so
* VDS(MN7) = VDS(tail) and the sink matches the tails
xmn7_upper D7 NB T7 VSS sg13_lv_nmos w=480u l=10u ng=48
xmn7_lower T7 NB VSS VSS sg13_lv_nmos w=480u l=10u ng=48

* power-down cut, on at ENI = VDD: the tails' switch pair once for each of the 16 units, so the
* drop and VDS(MN7) stay the tails'. Off, MN7's leakage no longer pulls OUT below REF
xms7_upper S8 ENI K7 VSS sg13_lv_nmos w=160u l=0.13u ng=16
xms7_lower K7 ENI D7 VSS sg13_lv_nmos w=160u l=0.13u ng=16

* miller compensation, CC = 4.5 pF: GBW = gmB/CC near 5 MHz at tt; MP5's gate (about 22 pF on O1)
* keeps p2 low, so CC is sized for the phase margin at gain 10 at ff_cold, the fastest corner, with
* the bridge balanced (the low end of the range is held by MN8's length, above);
* RZ = 21 squares, about 5.5 kohm, puts the zero beyond the crossings of both modes; a longer RZ
* costs the follower its margin, since RZ is in series with CC and CT in test mode
xrz OUT CZ VSS rppd w=2u l=42u
xcc O1 CZ cap_cmim w=55u l=55u

* CT = 18 pF joins CC in test mode, for the tester's 10 pF behind TG_X: the follower's GBW falls to
* about a fifth, below p2 with 12 pF on OUT; its free plate rests on REF otherwise.
* Four units of CC's size, since the kit allows at most 5625 um2 a MIM device
xct1 O1 CX cap_cmim w=55u l=55u
xct2 O1 CX cap_cmim w=55u l=55u
xct3 O1 CX cap_cmim w=55u l=55u
xct4 O1 CX cap_cmim w=55u l=55u
* CT switches, 10/0.5 um pairs: in series with CT only in test mode, where the follower
* crosses at 1.6 MHz at most, so their resistance puts no pole near the crossing
xsn1 CX TON CZ VSS sg13_lv_nmos w=10u l=0.5u ng=2
xsp1 CX TONB CZ VDD sg13_lv_pmos w=10u l=0.5u ng=2
xsn2 CX TONB REF VSS sg13_lv_nmos w=10u l=0.5u ng=2
xsp2 CX TON REF VDD sg13_lv_pmos w=10u l=0.5u ng=2
.ends yelta_stage2
