* yelta_dda: two nmos pairs on one pmos mirror; INP and REF pull O1, INN and FB pull D1
.subckt yelta_dda VDD VSS NB INP INN FB REF O1 ENI

* pair A, Uin = 100/8 um at 5 uA: L = 8 um for gm/gds near 44 (A1 above 20),
* W/L = 12.5 keeps D1 - SA above 0.2 V at fs_hot, 800 um2 for flicker and A_VT
xma1 D1 INN SA VSS sg13_lv_nmos w=100u l=8u ng=10
xma2 O1 INP SA VSS sg13_lv_nmos w=100u l=8u ng=10

* pair B, the same unit, so gmB = gmA and the gain is set by the divider
xmb1 D1 FB SB VSS sg13_lv_nmos w=100u l=8u ng=10
xmb2 O1 REF SB VSS sg13_lv_nmos w=100u l=8u ng=10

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

* power-down cuts, on at ENI = VDD: NB's clamp leaves each unit a few percent of its bias at ff,
* 85 C, so every tail unit gets two minimum-length 10 um switches in series on its drain side,
* the length that leaks least in this kit, and off they hold the unit's drain near VSS. On, the
* pair drops a few mV at 5 uA from the tail's headroom, which the unit's long channel barely sees
* at its drain, so the diode needs no copy. The sinks under MN8 carry the same pair at the same
* current per unit, so MN7's VDS stays the tails'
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
* At L = 6 um the channel-length residue, of the opposite sign, largely cancels it.
xmp3 D1 D1 VDD VDD sg13_lv_pmos w=60u l=6u ng=6
xmp4 O1 D1 VDD VDD sg13_lv_pmos w=60u l=6u ng=6

* power-down holds, on at ENI = 0: D1 and O1 at VDD cut MP3, MP4 and MP5. 3/3 um, wide enough
* for the row's three strap tracks; one on each node, so that their off leakage into D1 and O1
* (tens of pA at ff_hot) is the same on both and cancels through the mirror
xmh1 D1 ENI VDD VDD sg13_lv_pmos w=3u l=3u
xmh2 O1 ENI VDD VDD sg13_lv_pmos w=3u l=3u
.ends yelta_dda
