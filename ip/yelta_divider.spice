* yelta_divider: gain setting feedback divider, R2 = 9 Ru and a trim from OUT to TAP, R1 = Ru to REF
.subckt yelta_divider OUT TAP REF VSS

* Ru = 2.4/180 um rppd, 19.4 kohm; the divider presents 194 kohm to OUT, so stage 2 keeps its gain.
* 432 um2 a unit: R1's rsh mismatch alone moves the gain 9 times its own share
xr2a OUT n1 VSS rppd w=2.4u l=180u
xr2b n1 n2 VSS rppd w=2.4u l=180u
xr2c n2 n3 VSS rppd w=2.4u l=180u
xr2d n3 n4 VSS rppd w=2.4u l=180u
xr2e n4 n5 VSS rppd w=2.4u l=180u
xr2f n5 n6 VSS rppd w=2.4u l=180u
xr2g n6 n7 VSS rppd w=2.4u l=180u
xr2h n7 n8 VSS rppd w=2.4u l=180u
xr2i n8 n9 VSS rppd w=2.4u l=180u

* trim, about 0.033 Ru: R2/R1 near 9.033 lifts the gain by the 0.25 to 0.6% that the finite
* loop gain takes over the corners, so the corners sit either side of 10
xr2t n9 TAP VSS rppd w=2.4u l=5.6u
xr1 TAP REF VSS rppd w=2.4u l=180u

.ends yelta_divider
