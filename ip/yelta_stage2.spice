* yelta_stage2: half-circuit output stage, N = 8 copies of the O1 half of yelta_dda
.subckt yelta_stage2 VDD VSS NB REF O1 OUT TON TONB

* MP5, 8 Up: the load's density, so VSG(MP5) = VSG(MP4) and O1 rests at D1
xmp5 OUT O1 VDD VDD sg13_lv_pmos w=640u l=8u ng=64

* MN8, 16 Uin with its gate at REF: S8 sits at the pair sources
xmn8 OUT REF S8 VSS sg13_lv_nmos w=1280u l=2u ng=128

* MN7, 16 Un: VDS(MN7) = VDS(tail), so the sink matches the tails
xmn7 S8 NB VSS VSS sg13_lv_nmos w=480u l=10u ng=48

* miller compensation, CC = 4.5 pF with RZ = 2 kohm in series (zero beyond the crossing)
xrz OUT CZ VSS rppd w=2u l=14u
xcc O1 CZ cap_cmim w=55u l=55u

* CT = 7 pF joins CC in test mode; its free plate rests on REF otherwise
xct O1 CX cap_cmim w=68u l=68u
xsn1 CX TON CZ VSS sg13_lv_nmos w=10u l=0.5u ng=2
xsp1 CX TONB CZ VDD sg13_lv_pmos w=10u l=0.5u ng=2
xsn2 CX TONB REF VSS sg13_lv_nmos w=10u l=0.5u ng=2
xsp2 CX TON REF VDD sg13_lv_pmos w=10u l=0.5u ng=2

* wire loads
xwout OUT VSS cparasitic c=20f
xws8 S8 VSS cparasitic c=2f
xwcz CZ VSS cparasitic c=2f
xwcx CX VSS cparasitic c=2f
.ends yelta_stage2
