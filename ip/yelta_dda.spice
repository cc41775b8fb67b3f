* yelta_dda: two nmos pairs on one pmos mirror; INP and REF pull O1, INN and FB pull D1
.subckt yelta_dda VDD VSS NB INP INN FB REF O1

* pair A, Uin = 100/8 um at 5 uA: L = 8 um for gm/gds near 44 (A1 above 20),
* W/L = 12.5 keeps D1 - SA above 0.2 V at fs_hot, 800 um2 for flicker and A_VT
xma1 D1 INN SA VSS sg13_lv_nmos w=100u l=8u ng=10
xma2 O1 INP SA VSS sg13_lv_nmos w=100u l=8u ng=10

* pair B, the same unit, so gmB = gmA and the gain is set by the divider
xmb1 D1 FB SB VSS sg13_lv_nmos w=100u l=8u ng=10
xmb2 O1 REF SB VSS sg13_lv_nmos w=100u l=8u ng=10

* tails, 2 Un each (600 um2): separate units so that each draws its own mismatch
xmta1 SA NB VSS VSS sg13_lv_nmos w=30u l=10u ng=3
xmta2 SA NB VSS VSS sg13_lv_nmos w=30u l=10u ng=3
xmtb1 SB NB VSS VSS sg13_lv_nmos w=30u l=10u ng=3
xmtb2 SB NB VSS VSS sg13_lv_nmos w=30u l=10u ng=3

* load, Up = 60/6 um at 10 uA: VSG near 0.49 V leaves the inputs 0.33 V of VDS.
* Up is kept small because the gate tunnelling current of MP5 (N Up on O1) offsets the input.
* At L = 6 um the channel-length residue, of the opposite sign, largely cancels it.
xmp3 D1 D1 VDD VDD sg13_lv_pmos w=60u l=6u ng=6
xmp4 O1 D1 VDD VDD sg13_lv_pmos w=60u l=6u ng=6
.ends yelta_dda
