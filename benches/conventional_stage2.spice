* conventional_stage2: the plain two-stage output stage, the comparison for the half-circuit
.subckt conventional_stage2 VDD VSS NB REF O1 OUT TON TONB ENI

* MP5, 8 Up as in yelta_stage2: its current density matches the load's, so VSG(MP5) = VSG(MP4)
xmp5 OUT O1 VDD VDD sg13_lv_pmos w=480u l=6u ng=48

* sink by the mirror ratio alone, 16 Un for the 80 uA of 8 Up, with its drain on OUT: no MN8,
* so its VDS is OUT, not the tails' VDS, and the stacks of OUT and O1 differ
xmn7_upper D7 NB T7 VSS sg13_lv_nmos w=480u l=10u ng=48
xmn7_lower T7 NB VSS VSS sg13_lv_nmos w=480u l=10u ng=48

* power-down cut as in yelta_stage2, so both channels carry the same drop
xms7_upper OUT ENI K7 VSS sg13_lv_nmos w=160u l=0.13u ng=16
xms7_lower K7 ENI D7 VSS sg13_lv_nmos w=160u l=0.13u ng=16

* compensation and the test-mode CT as in yelta_stage2
xrz OUT CZ VSS rppd w=2u l=42u
xcc O1 CZ cap_cmim w=55u l=55u
xct O1 CX cap_cmim w=110u l=110u
xsn1 CX TON CZ VSS sg13_lv_nmos w=10u l=0.5u ng=2
xsp1 CX TONB CZ VDD sg13_lv_pmos w=10u l=0.5u ng=2
xsn2 CX TONB REF VSS sg13_lv_nmos w=10u l=0.5u ng=2
xsp2 CX TON REF VDD sg13_lv_pmos w=10u l=0.5u ng=2

* wire loads
xwout OUT VSS cparasitic c=20f
xwt7 T7 VSS cparasitic c=2f
xwd7 D7 VSS cparasitic c=2f
xwk7 K7 VSS cparasitic c=2f
xwcz CZ VSS cparasitic c=2f
xwcx CX VSS cparasitic c=2f
.ends conventional_stage2
