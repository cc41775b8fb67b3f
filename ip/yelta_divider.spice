* yelta_divider: gain setting feedback divider, R2 = 9 Ru from OUT to TAP, R1 = Ru from TAP to REF
.subckt yelta_divider OUT TAP REF VSS

* Ru = 1.2/90 um rppd, 19.4 kohm, 108 um2 for rsh matching; the divider
* presents 194 kohm to OUT, so stage 2 keeps its gain
xr2a OUT n1 VSS rppd w=1.2u l=90u
xr2b n1 n2 VSS rppd w=1.2u l=90u
xr2c n2 n3 VSS rppd w=1.2u l=90u
xr2d n3 n4 VSS rppd w=1.2u l=90u
xr2e n4 n5 VSS rppd w=1.2u l=90u
xr2f n5 n6 VSS rppd w=1.2u l=90u
xr2g n6 n7 VSS rppd w=1.2u l=90u
xr2h n7 n8 VSS rppd w=1.2u l=90u
xr2i n8 TAP VSS rppd w=1.2u l=90u
xr1 TAP REF VSS rppd w=1.2u l=90u

* wire loads
xwtap TAP VSS cparasitic c=20f
xwn1 n1 VSS cparasitic c=2f
xwn2 n2 VSS cparasitic c=2f
xwn3 n3 VSS cparasitic c=2f
xwn4 n4 VSS cparasitic c=2f
xwn5 n5 VSS cparasitic c=2f
xwn6 n6 VSS cparasitic c=2f
xwn7 n7 VSS cparasitic c=2f
xwn8 n8 VSS cparasitic c=2f
.ends yelta_divider
