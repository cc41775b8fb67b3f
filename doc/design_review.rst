# Review table

The findings R1 to R10 of the design review of the Yelta plan, with the bench, row or run that shows
each closed, or what is still missing. Figures are schematic, from `signoff run
signoff/yelta.toml` on commit 2845313 (2026-12-25), read from the run logs of each bench and corner
under `build/signoff/yelta/spec/`.

| id | finding | design answer | shown by | state |
|---|---|---|---|---|
| R1 | open-loop gain does not close with a 50 kohm divider | divider 10 Ru = 194 kohm, N = 8 | `loop.aol_db` at every corner: 67.9 tt, 69.6 ss_cold, 65.6 fs_hot, 70.9 ff_cold, 66.5 ff_hot dB; rows gain (9.933 worst, fs_hot), function (1.54 mV worst) and open_loop_gain (69.6 dB) met | closed on the schematic; the plan's own target of 66 dB at every corner is missed at fs_hot by 0.4 dB, with the gain row still met there |
| R2 | follower loses its phase margin to the tester's capacitance | CT = 18 pF switched beside CC at TM = 1, its free plate on REF in normal mode | loop bench in test mode, TEST at 1 Gohm and 10 pF, every corner: row pm_follower, 82.1 deg worst (ff_cold) | row closed on the schematic; the sweep of phase margin against TEST capacitance 0 to 20 pF for the datasheet is not built |
| R3 | input devices leave saturation hot at low supply | Up 60/6 um in moderate inversion, Uin 100/8 um | `offset.vds_in_mv` at every corner: 332 tt, 274 ss_cold, 216 fs_hot, 438 ff_cold, 403 ff_hot mV; rows gain and function met at fs_hot | closed on the schematic |
| R4 | locked corners missed this topology's worst headroom | corner fs_hot in the lock | every every-corner row runs and is met at fs_hot | closed on the schematic |
| R5 | gain spread from the two tails | tail unit Un of two 30/10 um devices in series (600 um2), 2 Un a tail; divider units 2.4/180 um (432 um2) | `make gain-spread` (200 samples at each locked corner) and the project row gain_spread in CI; see R10 | closed on the schematic; the model's sigma(G) is not built (pending `model`) |
| R6 | stretch bandwidth missed at slow and hot | CC = 4.5 pF in normal mode, CT only in test mode | stretch row bw_slow_hot: 382 kHz at ss_cold with 85 C | closed on the schematic |
| R7 | systematic offset target not credible at the corners | half-circuit stage 2 at the load's density; Up 60/6 um rather than L >= 8 um (see `failures.rst`, gate current of MP5) | row sys_offset at all five corners: 0.75 tt, 6.8 ss_cold, 7.2 fs_hot, 2.7 ff_cold, 12.5 ff_hot uV, inside the plan's targets of 5 uV typical and 25 uV at every corner; fault stage2_density (one sink unit too many) is caught by the row at every corner | row closed on the schematic; `make technique` sets a conventional stage 2 beside the half-circuit on one bench: 95 to 175 uV against 1.5 to 15 uV, a reduction of 86.6% (ff_hot) to 98.8% (tt) on commit e661b09 (`doc/technique.rst`) |
| R8 | the first stage has little gain in this kit | gain taken in stage 2 (R1); Uin at L = 8 um | `loop.a1_vv` at every corner: 20.5 tt, 22.6 ss_cold, 16.6 fs_hot, 27.0 ff_cold, 19.2 ff_hot | closed on the schematic |
| R9 | noise rises once the load leaves strong inversion | Uin 800 um2, Up 360 um2, Ru 19.4 kohm | row noise, 38.1 nV/rtHz at tt; the noise bench prints contributions: loads 26.3, pair A 15.2, pair B 15.2, divider 17.0, TG_N 2.5, bias 1.1, tails 0.5, stage 2 0.5 nV/rtHz | closed on the schematic, inside the plan's target of 40 nV/rtHz |
| R10 | closed-loop gain misses +-1% on a tenth of the parts | tails and R1 set the spread (sensitivity study, `doc/gain_spread.rst`); Un as a 20 um stack, divider units at four times the area, R2/R1 near 9.033 to centre the mean | `make gain-spread` on commit e661b09: abs(mean - 10) + 3 sigma of 0.057 (tt) to 0.074 V/V (ff_cold), every sample within 9.9 to 10.1 V/V; project row gain_spread (mean +- 3 sigma of 200 samples, 9.9 to 10.1 V/V at every locked corner) | closed on the schematic |

The smaller points of the review are covered as follows. The pair sources and the tail headroom are
printed by the offset bench as `vds_tail_mv` (255 mV at ss_cold, the least). MN8 leaving saturation
in the lower half of the swing is covered by the transfer sweep's -20 mV end, which holds the
function rows at every corner. TG_N's resistance is in the noise bench (`vn_tg_n_nv`).
