Gain spread
===========

The closed-loop gain is

    G = (gmA / gmB) (1 + R2/R1) / (1 + 1/(Aol beta))

The two input pairs run in weak to moderate inversion, so each pair's transconductance follows its
tail current, and the ratio of the two tail currents enters the gain directly. The divider ratio
enters directly as well. The finite loop gain leaves the mean low by 0.25 to 0.6% over the corners.
The specification holds the gain to 9.9 to 10.1 V/V. The locked row ``gain`` judges it without
mismatch, so the spread is held by the project row ``gain_spread`` in ``signoff/yelta.toml``: mean
plus and minus 3 sigma of ``transfer.gain_vv`` over 200 fixed-seed mismatch samples, within 9.9 to
10.1 V/V, at every locked corner. Every figure below is schematic, with estimated wire loads.

Result per corner
-----------------

From ``make gain-spread`` on commit e661b09 (200 samples at each locked corner; the share is the
part of the samples within 9.9 to 10.1 V/V).

=======  =======  ===========  ===========  ==============  ===================
corner   mean     sigma        within       abs(mean - 10)  abs(mean - 10)
         (V/V)    (V/V)        +-1%         (V/V)           + 3 sigma (V/V)
=======  =======  ===========  ===========  ==============  ===================
tt       9.9952   0.0176       100%         0.0048          0.0574
ss_cold  10.0042  0.0214       100%         0.0042          0.0683
fs_hot   9.9743   0.0152       100%         0.0257          0.0713
ff_cold  10.0090  0.0218       100%         0.0090          0.0743
ff_hot   9.9828   0.0152       100%         0.0172          0.0629
=======  =======  ===========  ===========  ==============  ===================

The target of 0.1 V/V is met at every corner, with 0.074 V/V at ff_cold the worst. Once the core
was drawn, the project row ran on its extraction: ``bash .ci/run`` on a clean clone of commit
2695ce3 read mean +- 3 sigma from 9.927 to 10.074 V/V over the five corners, worst at ff_cold. The same run
read ``gain_spread`` from 9.929 to 10.074 V/V. Before the change (commit 44f7838), the first cut
read a sigma of 0.0326 V/V at tt over 200 samples, and 0.027 to 0.038 V/V over the corners with the
mean 0.3 to 0.7% low, so 5 to 12% of samples fell outside 9.9 to 10.1 V/V.

Which devices set the spread
----------------------------

``make gain-sensitivity`` (``benches/gain_sensitivity.py`` as a command bench of
``benches/studies.toml``) steps one device at a time on the transfer bench's sweep: a 1 mV source in
series with each MOS gate, or 1% on the length of each rppd unit. The gain's change times the kit's
mismatch sigma for that device's area (A_VT 3.9 mV um NMOS, 2.2 mV um PMOS, rppd rsh 1.5% um,
each over the square root of W L) is the device's share, and the shares add in quadrature. The
current-factor mismatch is left out, since a weak-inversion gm does not depend on it to first
order. Run at tt and ss_cold on commit 44f7838 (with the study script of commit 994fc43) and at
tt, ss_cold and ff_cold on commit e661b09:

==========================  ===============  ===========  =============  ===========
device                      sensitivity      kit sigma    share at tt    share at tt
                            at tt            (area)       before (V/V)   after (V/V)
==========================  ===============  ===========  =============  ===========
tail unit, before (30/10)   0.0623 V/V/mV    0.225 mV     0.0140 each    
tail upper device, after    0.0312 V/V/mV    0.225 mV                    0.0070 each
tail lower device, after    0.0191 V/V/mV    0.225 mV                    0.0043 each
R1, before (1.2/90 um)      0.0879 V/V/%     0.144%       0.0127
R1, after (2.4/180 um)      0.0885 V/V/%     0.072%                      0.0064
one R2 unit                 0.0099 V/V/%     as R1        0.0014         0.0007
R2 trim, after (2.4/5.6)    0.0003 V/V/%     0.409%                      0.0001
input device MA1, before    0.0023 V/V/mV    0.138 mV     0.0003
input device MA1, after     0.0014 V/V/mV    0.138 mV                    0.0002
==========================  ===============  ===========  =============  ===========

By group (quadrature sums of the shares):

==============  ==========  ===============  ==========  ===============  ===============
group           tt before   ss_cold before   tt after    ss_cold after    ff_cold after
==============  ==========  ===============  ==========  ===============  ===============
tails           0.0279      0.0359           0.0164      0.0208           0.0213
divider         0.0134      0.0134           0.0067      0.0068           0.0068
input pairs     0.0004      0.0008           0.0003      0.0005           0.0003
every device    0.0310      0.0384           0.0178      0.0219           0.0223
==============  ==========  ===============  ==========  ===============  ===============

The sums agree with the Monte Carlo sigmas (0.0326 and 0.038 before, 0.0176, 0.0214 and 0.0218
after). The loads, stage 2, the bias diode and the test-mode switches add under 0.0005 V/V each,
so the review's suspicion holds: the tails and R1 set the spread.

``make gain-groups`` checks this with the kit's own mismatch. Each of its 100 samples at tt runs
the sweep once for every group, with ``mm_ok=0`` on every device outside the group. On commit
e661b09 the sigmas were 0.0186 V/V from the tails alone, 0.0072 from the divider, 0.0008 from the
input pairs, 0.0001 from the loads and under 0.00003 from the rest, against 0.0164 with every
device's mismatch in the same 100 samples.

The design change
-----------------

- The tail unit Un is two 30/10 um devices in series (20 um of length, 600 um2). A tail unit's
  current error is gm/Id times its threshold error. The stack doubles the area and moves the unit
  towards strong inversion, which lowers gm/Id, so the tails' share falls from 0.028 to 0.016 V/V
  at tt. MN7 (16 Un) and the bias diode copy the new unit, so the half-circuit stays exact. The tail
  VDS at ss_cold is unchanged at 255 mV (offset bench).
- The divider units are 2.4/180 um (432 um2, four times the area at the same resistance), which
  halves R1's share.
- R2 is 9 Ru plus a trim of 2.4/5.6 um, about 0.033 Ru, so R2/R1 is near 9.033 and the means of the
  corners lie either side of 10. The trim was set by two runs of ``make gain-spread``: 0.04 Ru left
  ff_cold at 10.017 and fs_hot at 9.982 (worst margin 0.082 V/V), and 0.033 Ru balanced them.

Three tail units were compared before the choice, with 200 samples at tt and ss_cold on the old
divider: two 30/10 um in series gave a sigma of 0.0218 and 0.0248 V/V, three 30/10 um in series
0.0201 at tt, and three 20/10 um in series 0.0215 and 0.0238. Two in series was kept for the least
device count and area in MN7; the third stack brought little, and the 30/30 um candidate had one
ss_cold sample on a false DC point (see ``failures.rst``). These variant netlists were not kept.
