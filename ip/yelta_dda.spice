* yelta_dda: two nmos pairs on one pmos mirror; INP and REF pull O1, INN and FB pull D1
.subckt yelta_dda VDD VSS NB INP INN FB REF O1

* pair A, Uin = 80/2 um: weak inversion at 5 uA, 160 um2 for flicker and A_VT
xma1 D1 INN SA VSS sg13_lv_nmos w=80u l=2u ng=8
xma2 O1 INP SA VSS sg13_lv_nmos w=80u l=2u ng=8

* pair B, the same unit, so gmB = gmA and the gain is set by the divider
xmb1 D1 FB SB VSS sg13_lv_nmos w=80u l=2u ng=8
xmb2 O1 REF SB VSS sg13_lv_nmos w=80u l=2u ng=8

* tails, 2 Un each (600 um2): separate units so that each draws its own mismatch
xmta1 SA NB VSS VSS sg13_lv_nmos w=30u l=10u ng=3
xmta2 SA NB VSS VSS sg13_lv_nmos w=30u l=10u ng=3
xmtb1 SB NB VSS VSS sg13_lv_nmos w=30u l=10u ng=3
xmtb2 SB NB VSS VSS sg13_lv_nmos w=30u l=10u ng=3

* load, Up = 80/8 um at 10 uA: VSG near 0.49 V leaves the inputs 0.3 V of VDS,
* and L = 8 um gives the V_A that the half-circuit residue needs
xmp3 D1 D1 VDD VDD sg13_lv_pmos w=80u l=8u ng=8
xmp4 O1 D1 VDD VDD sg13_lv_pmos w=80u l=8u ng=8

* wire loads
xwd1 D1 VSS cparasitic c=2f
xwo1 O1 VSS cparasitic c=20f
xwsa SA VSS cparasitic c=2f
xwsb SB VSS cparasitic c=2f
.ends yelta_dda
