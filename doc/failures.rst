Design failures
===============

Each entry is a failure met in simulation, its cause and the fix that is now in the design. The
figures of a failed size come from ``signoff sim`` runs of that size, which were not kept; the figures
of the fix come from ``signoff run signoff/yelta.toml`` on commit 2845313.

Offset from the gate current of MP5
-----------------------------------

The first cut (Uin 80/2 um, Up 80/8 um) read up to -112 uV of systematic input offset at ff_hot
once stage 2 grew and the input devices were lengthened, against a limit of 50 uV. The cause is gate
tunnelling current. The MP5 units (N Up of gate area on O1) draw about 4.4 nA at tt, while D1 carries
only the gates of MP3 and MP4, so the difference flows into O1 and reads as input offset. The fix is a
smaller load unit at the same W/L (Up = 60/6 um), whose channel-length residue, of the opposite sign,
largely cancels the gate-current term. The offset is now 12.5 uV at ff_hot and 0.75 uV at tt. The
plan's rule of L >= 8 um for Up no longer applies.

Low first-stage gain
--------------------

With Uin at 80/2 um the input devices reach gm/gds of about 29, so the first stage gave A1 = 15 and
the open-loop gain was about 65 dB. Lengthening the input devices to 100/8 um raised A1 to 20.5 at tt
(loop bench) and the open-loop gain to 67.9 dB at tt.

Low input-device VDS at fs_hot
------------------------------

The 80/2 um inputs in deep weak inversion left only 191 mV of drain-source voltage at fs_hot
(1.08 V, 85 C). At W/L = 12.5 (100/8 um) the higher VGS gives 216 mV (offset bench).

Stage 2 too wide for its gate current
-------------------------------------

A stage 2 of N = 12 half-circuit copies (for more open-loop gain) read -42 uV of systematic offset at
ff_hot: every Up of MP5 adds gate current into O1 that the diode side does not see. N = 8 reads 12.5
uV there, with 69.6 dB of open-loop gain at ss_cold, so the design keeps N = 8 as the plan has it.

CT too large for one MIM device
-------------------------------

The first drawing of the core placed CT as one 110 by 110 um cap_cmim, as the schematic had it. The
kit's DRC deck refused it (MIM.g: at most 5625 um2 of MIM a device). CT is now four 55 by 55 um
units in parallel, each the size of CC, in the schematic and the layout alike; the area, and so the
capacitance, is unchanged. ``signoff run signoff/core.toml`` on commit e96065d then passed DRC and
LVS.

Gain spread over mismatch
-------------------------

The first cut met the closed-loop gain row, which runs without mismatch, at every corner. Over 200
fixed-seed mismatch samples at tt (``signoff sim signoff/yelta.toml transfer --corner tt --samples
200`` on commit 44f7838) the gain spread from 9.854 to 10.046 V/V with a sigma of 0.0326 V/V, and
at the other corners 5 to 12% of the samples fell outside 9.9 to 10.1 V/V. Two causes add. The
tails, in moderate inversion, turn their threshold mismatch into a tail-current ratio that each
pair's gm follows, and R1's rsh mismatch moves the gain nine times its own share. The finite loop
gain also leaves the mean 0.25 to 0.6% low. The fix is a tail unit of two 30/10 um devices in series,
copied by MN7 and the bias diode, divider units of 2.4/180 um, and a trim of about 0.033 Ru in R2.
``make gain-spread`` on commit e661b09 reads 0.074 V/V at worst for abs(mean - 10) + 3 sigma, against
0.1, and every sample within 9.9 to 10.1 V/V. ``doc/gain_spread.rst`` has the sensitivity study and
the figures per corner.

False DC operating points
-------------------------

Three of the 800 samples of the test-mode bench (tt at 1.08 V, -40 and 85 C) read an agreement
ratio up to 27000 once the divider had grown (``signoff run signoff/yelta.toml -j 4`` on commit
0adfe19 with the divider of commit e48aa9b). The DC sweep of TM had stepped across the decode threshold onto a false point:
NB at -3.5e13 V, OUT at 64 mV, and the rppd filter resistor of the bias beyond the model's vmax. No
physical circuit reaches such a point, and a finer sweep (vdd/60) only moved the miss to other
samples. The same false point took the DC sweeps of the offset and transfer benches at the crossing
sf, 1.08 V, -40 C (``make crossings`` on commit d1f5c4a: no null found, gain 0.011 V/V), and one
ss_cold sample of a rejected tail unit (three 30/10 um in series). The fix is ``.option
rshunt=1e12`` in the offset, transfer, test-mode and technique benches, 1 Tohm from every node to
ground, which bounds every node and adds under 1 pA anywhere. With it the test-mode row reads 0.189
at worst over its 800 samples (``signoff sim signoff/yelta.toml testmode --samples 200`` on commit
e48aa9b), and every crossing holds every row (``doc/crossings.rst``).

The same false point appeared independently in the benches without the rshunt, and again once the
core was simulated extracted, with each finger a device of its own. ``signoff run
signoff/yelta.toml`` on commit d3d98f8 (no rshunt) lost the null on 2 of the 800 test-mode samples
(tt, 1.08 V: sample 115 at -40 C, sample 94 at 85 C), with OUT at 45 mV across the whole sweep. The
false point is reached from a cold start, where NB, which only gates and the bias filter load, is
free to run away. On sample 115 the rshunt found the true point but read the normal-mode offset
0.4 uV away from the offset bench (75.11 against 74.70 uV), while a nodeset of NB read 74.69 uV.
The benches that solve an operating point now start NB at 0.35 V (``.nodeset``, a diode's VGS) and
take gmin stepping first (``.option noopiter``), with no rshunt. ``signoff run signoff/yelta.toml``
on commit 76cea3e then measured every sample of every row, and the rows' figures are the ones in the
README.

Bench time on the extracted core
--------------------------------

The extracted core has a device for every finger, about 430 MOS devices against 25 in the
schematic, and every DC point costs about ten times as much. The first ``signoff run
signoff/yelta.toml`` with the extracted core (commit d3d98f8) took 17.6 minutes, most of it in the
1,200 mismatch samples of the offset and test-mode rows, whose null searches stepped the input in
50 and 100 uV steps. The transfer is a straight line over a few millivolts, so the null searches now
take 2 mV steps of differential input and find the crossing by the chord, and TM rises in four
steps. On samples 1 to 20 of the test-mode row the coarser search read the normal-mode offset within
0.03 uV of the fine one.

Core larger than planned
------------------------

The plan allowed 250 by 250 um for the core. The first drawn core was 245.2 by 390.5 um (95,770
um2, ``signoff run signoff/core.toml`` on commit 9f5f89d). Its devices and capacitors alone took
about 48,000 um2: MN8 was 1,600 um wide at 8 um long, MN7 and the tails doubled when the tail unit
became a 20 um stack, and CC and CT are 5 MIM units of 55 by 55 um. Placing the capacitors over the
arrays would reach the plan's figure, but only over MN8 or the input quad, whose matching it would
disturb, so the core kept its size. The repair of the phase margin below shortened MN8 to 600/3 um,
and the core is now 246.2 by 318.0 um (78,290 um2); the whole macro, with the bias, divider and
test-mode leaves, their wiring and the supply rings, is 346.2 by 342.4 um (118,530 um2), under the
plan's goal of 0.12 mm2 (``signoff run signoff/macro.toml``, goal ``yelta.area_um2``).

Two layout builds at once
-------------------------

``signoff run signoff/yelta.toml`` on a clean clone of commit 9d46653 failed its faults item: the
build of ``pair_b_tail_missing`` stopped in ``import sg13g2_pycell_lib`` with ``FileNotFoundError``
for ``via_stack_code_pre.py`` in the temporary directory. The kit's library writes each preprocessed
cell module to that fixed name, imports it and removes it, and signoff builds the faults' layouts in
parallel, so one build removed the other's file. The same run on commit 3bdd797 had passed, as the
two imports did not overlap. ``layout/core.py`` now gives the kit's library a temporary directory of
its own for the import; four builds started together then all ended with the same 245.2 by 390.5 um
core, three times over.

Phase margin at the low end of the range
----------------------------------------

With the bridge at -20 mV (OUT = REF - 200 mV) the gain-10 phase margin of the landed design read
39.4 deg at ff_hot and 49.1 at tt (schematic; 70.9 at balance), against 55 at every corner. The
loop bench measured only at balance, so the row passed; the step that ended at -200 mV rang for up
to 10.5 us in the datasheet's settling table. Cause: MN8's gate sits at REF and its source S8 at
REF - VGS8, so at OUT = REF - 200 mV its VDS is VGS8 - 200 mV, 24 mV at ff_hot: MN8 runs in
triode and its channel, 1,600/8 um or 12,800 um2 of gate, loads OUT. A larger CC (75 by 75 um) held
58.8 deg but cut the closed-loop bandwidth by 40%; a level shift of 120 mV under MN8's gate held
59.5 deg but parted MN7's VDS from the tails' and the systematic offset rose to 91 uV. The margin
follows MN8's gate area (39.4, 59.5, 65.9 and 71.3 deg at ff_hot for L = 8, 4, 3 and 2 um at the
same W/L), while S8 still tracks the pair sources. Fix: MN8 is 600/3 um, W/L 200 as before. The loop
bench now takes both modes at balance and at -20 and +20 mV and prints the worst of the three.
Extracted, the worst gain-10 margin is 65.5 deg (ff_hot, -20 mV) and the systematic offset at most
9.5 uV (``signoff sim signoff/yelta.toml loop offset`` on commit 6c5a0ac, five corners).

Wake from power-down
--------------------

With EN and the NB clamp added, OUT took up to 56.9 us at fs_hot to come within 0.2 mV of its
settled value after EN rose (schematic), against the plan's 50 us. Cause: NB rises from its clamp
through the bias filter's 100 kohm into the gates of the tails and sinks, a time constant of about
7 us. Fix: the filter resistor is 50 kohm (1.2/230 um); the wake is then at most 37.6 us (fs_hot, extracted
core, ``signoff sim signoff/yelta.toml powerdown wake`` on commit f6239c7),
and the filter still passes nothing of the pin above 1 MHz.

Power-down holds too narrow to draw
-----------------------------------

The PMOS holds on D1 and O1 were first 0.5/1 um. The core script finds a device's fingers as poly
taller than 1 um, so a 0.5 um finger stopped the build; at 1 um the row's three strap tracks (VDD,
D1, O1) overlapped across the finger and LVS saw D1 and O1 shorted to VDD. The holds are 3/3 um,
wide enough for three tracks, and still leak only tens of pA into D1 and O1.

Divider ratio low through its wiring
------------------------------------

The first drawn divider read R2/R1 0.12% under its design ratio at tt with the wiring's resistance
extracted, against 0.1%. Cause: single Via1 cuts and a long TAP track, about 35 ohm in series with
R1 (one 19.5 kohm unit), where every ohm counts nine times more than in R2. Fix: REF and TAP reach
R1's heads directly through arrays of cuts, and their pins stand over R1's column; it reads 0.011%.

A bias tap row reaching VSS only through the substrate
------------------------------------------------------

The first compact bias leaf had a second p-tap row, which ties a pull-down device's source, as a
Metal1 island: LVS found that device reaching its net only through the substrate. Both p-tap rows
of the logic now join the diode's tap ring in Metal1.

Macro leaves placed twice
-------------------------

The first assembled macro failed LVS with VDD, VSS and most ports shorted. Two slips of the
assembly script: each leaf was placed once at its first position and again at its final one, and
the nine-cut via pad where the VDD trunk meets its ring overlapped the neighbouring VSS trunk. Each
leaf is now placed once, and a trunk meets its ring with a column of cuts within its own width.

An abstract that a chip's grid could not power
----------------------------------------------

The first LEF of the macro gave VDD and VSS as two short Metal4 bars in its lower left corner, kept
the rings under obstructions, covered Metal5 and TopMetal1 over nearly the whole macro, and gave no
signal pin a direction or use. Placed alone with the kit's OpenROAD grid (``flow/macro_pdn.py``),
``pdngen`` stopped with PDN-0232 (the macro grid holds no shapes or vias) and PDN-0233. Cause: the
pins were a corner of the Metal4 ring, which no stripe of the platform's TopMetal1 and TopMetal2
grid crosses. Fix: each ring carries a Metal5 ring and a TopMetal1 strap on each side, and the
straps are the power pins, with nothing above them; ``layout/lef.tcl`` sets every port's class and
use. The script then finds every VDD and VSS shape connected (``pdn_unconnected`` 0, ``make layout
lef && signoff run signoff/macro.toml -j 2`` on commit 981de49), at the same area.

Power-down current through REF
------------------------------

With EN low, the first power-down design clamped NB to VSS and held D1 and O1 at VDD, and row
``pd_current`` read the VDD pin alone: 478 nA at ff_hot. The REF pin carried 1117 nA more there
(1595 nA in all, 1043 at fs_hot and 110 at tt), against the bound of 1 uA, and OUT sat 198 mV under
REF (extracted, ``signoff sim signoff/yelta.toml powerdown`` with REF's current printed, on commit
d5af568). Cause: the NB mirror family runs in weak inversion, so at NB = 12 mV each unit still
carries a few percent of its bias at ff, 85 C. MN7's 16 units leak about 1.1 uA, which MN8 (gate
at REF) draws out of OUT, and the divider feeds OUT from REF; the four tail units leak about
0.3 uA from VDD through the PMOS holds and the input pairs. Three cuts were tried on the schematic,
on trial netlists that were not committed (``signoff sim signoff/yelta.toml powerdown --schematic``,
five corners):

- A minimum-length 10 um switch at the foot of every unit, the diode's included so that the drops
  stay equal: 405 nA at ff_hot (283 VDD, 122 REF). The diode's switch, off while ENI is low, cuts
  IBIAS's path: at power-up the 5 uA into IBIAS lifts NB above 1.5 V before ENI rises, the tails
  and sinks draw 1.35 mA, and the supply current had not settled 40 us after the ramp (113.7 against
  102.0 uA at ss_cold).
- One such switch on the drain side of every unit, where the diode needs no copy because the long
  unit barely sees a drop of a few mV at its drain: 506 nA at ff_hot (256 VDD, 250 REF). Off, the
  switch holds its unit's drain near VSS but leaks at the full drain voltage of S8 or SA.
- Two such switches in series on the drain side: 291 nA at ff_hot (209 VDD, 82 REF), 20 nA at tt.

Fix: the third. Every tail unit and each of MN7's 16 units carries a pair of 10/0.13 um switches in
series between its drain and its leg, gated by ENI, drawn as two fingers in one diffusion beside
the unit. The normal-mode figures hardly moved: against the design before the cut, the systematic
offset is within 0.25 uV at every corner, the phase margins within 0.5 deg, the open-loop gain at
ss_cold within 0.01 dB, the noise within 0.01 nV/rtHz and the supply current within 0.03 uA
(``signoff run signoff/yelta.toml`` in ``bash .ci/run`` on clean clones of commits d5af568 and
d042287; the second also simulates the merged netlists, ``doc/netlist.rst``). What remains in
power-down at ff_hot is gate current and decode leakage: the weak pull-downs of EN and TM (four
0.3/10 um NMOS each, gates at VDD) and their inverters, about 80 nA in each of the bias and
test-mode blocks, and the DDA's switches, about 34 nA (schematic, the blocks' supplies split in a
copy of the power-down deck). The bench now prints the VDD and REF pin currents and their sum, REF
counted where the chip's buffer sources it.

Ring vias off the grid
----------------------

The macro of commit 4c5ab0a, 345.1 um wide once the core had shrunk, failed DRC with 12 V4.a errors
at x 215.2 um: Via4 cuts of 0.185 or 0.195 um in the top ring bars (``signoff run
signoff/macro.toml -j 2`` on that commit's layout; the same errors in the first build of the shorter
macro). Cause: ``layout/yelta.py`` spreads each bar's Via4 arrays evenly over its length, and at the
new width the spacing put their centres off the 5 nm grid, so each cut's edges snapped apart. Fix:
each array's centre is snapped to the grid first; ``make layout lef && signoff run
signoff/macro.toml -j 2`` on commit e93315d then passed DRC.

Dummy switches on CH_B
----------------------

The first cut of the chopped DDA (``yelta_dda_chop``) gave CH_B 2/0.3 um switches with a
half-width dummy in antiphase on the FB and REF side of each, drain and source on the node, to
take up the channel charge of the opening switch. The driver bench (``benches/chop_drivers.sp``,
``signoff sim`` at tt on the schematic, trial netlists not kept) read 0.33 fC an edge into FB,
0.22 fC without the dummies, 0.44 fC with full-width ones, and 0.23 fC with the dummies moved to
the gate side. Cause: the edge moves charge from FB to REF through the switches and the pair's
gates that they swap (the bench reads nearly equal and opposite charges into FB and REF), as what
an opening switch leaves on its gate differs between FB's side, the divider's 17.5 kohm tap, and
REF's low-impedance source; a dummy on FB's side adds its own charge to that node's swing. The
charge grew about as the square of the width (0.12, 0.33 and 1.21 fC at 1, 2 and 4 um, with the
dummies). Fix: no dummies and 1.5/0.3 um switches, 0.12 to 0.27 fC an edge over the five corners
(``signoff sim`` of ``chop_drivers`` on commit e29352a), 0.3 uV of input offset at CLK 2 MHz. The
switches' resistance sets a pole with the pair's gate in the loop: at ss_cold the follower's phase
margin reads 82.6 deg against yelta's 94.7 (``benches/loop.sp`` on ``yelta_core_chop`` and on
``yelta_core``, schematic), where 1 um read 77.7 deg.

Unconverged operating points of the chopped channel
---------------------------------------------------

The phase bench (``benches/chop_phases.sp``) solved the nominal channel in both phases, but of its
first three mismatch samples at tt (``signoff sim ... chop_phases --samples 3``) one stopped with
gmin and source stepping failed and the transient operating point failed, and another read
84.4 uV in phase 1 where the converged point reads 168.8 uV. The driver bench's transient started
at ss_cold from an operating point that gmin and source stepping had not found (``abstol=1e-14``):
O1 and OUT drifted by millivolts over the run, and the charge read -5.0 fC into FB and -33 fC into
REF. Cause: the solver's start. Setting the drivers' gates to their levels in the phase held
(``.nodeset``) alone cured the phase bench. The driver bench got the same nodesets, gmin stepping
first (``noopiter``) and the default abstol together, so which of them it needed was not
isolated; a finer abstol than the default is known here to leave the channel's operating point
unconverged (the offset bench). Every run since has converged: the five corners of
both benches and 20 samples of the phase bench at tt, on commit e29352a.

The sequencer's power grid in the stock flow
--------------------------------------------

The first run of the kit's stock flow on ``yelta_sequencer`` (``make`` in ORFS with
``flow/config.mk`` at 20% utilisation, before ``flow/pdn.tcl`` existed) stopped at the power grid
with PDN-0185 ("Insufficient width (50.88 um) to add straps on layer TopMetal1 ... total strap width
40.0 um and offset 13.6 um"): the platform's grid is a chip's, TopMetal1 and TopMetal2 rings and 2.2
um stripes every 75.6 um, and the core of a block of 532 um2 of cells has no room for it. Fix: the
block carries a grid of its own (``flow/pdn.tcl``): a Metal4/Metal5 ring, 1.5 um wide, with its pins
on both layers, for the chopped macro's rings to feed, and the cells' Metal1 rails. At 40%
utilisation ``python3 flow/sequencer_flow.py`` then routes it on a die of 48.5 by 48.5 um (commit
42f9500).

Hold buffers from the clock's jitter
------------------------------------

With 0.25 ns of clock uncertainty for setup and hold alike, the flow's hold repair at the fast
corner inserted ten delay cells (sg13g2_dlygate4sd3_1) into the sequencer's flop-to-flop paths, and
the block's cell area grew from 532 um2 after synthesis to 737 um2: with the uncertainty, the
synchroniser's second flop read -0.120 ns of hold slack before repair (``make route`` in ORFS with
that SDC). The two edges a hold check compares are the same CLK edge through a tree of three
buffers, so jitter does not enter it; ``flow/yelta_sequencer.sdc`` keeps 0.25 ns against setup and
0.05 ns against hold, on top of the 5% derate. The flow now adds no hold buffer and ends with 0.076
ns of hold slack at the fast corner (``python3 flow/sequencer_flow.py`` on commit 42f9500).

The RTL's reset at power-up
---------------------------

The first run of ``benches/sequencer_tb.sv`` on the RTL read x on PH and PHASE for every cycle
before EN first rose, while the gate netlist read 0 there (``python3 benches/sequencer.py``). Cause:
the bench declared EN with the value 0, so EN never fell, and the RTL's flops, written as flops with
an asynchronous reset (``always_ff @(posedge gclk or negedge EN)``), act on EN's falling edge; the
kit's cell models act on the reset's level and so held 0. A part powers up with EN undecided and
then low, so the benches now hold EN unknown for the first 1 ns and then drive it low; both routes
read 0 from then on, and the reset test fails on any x or z from 1 ns on.

The chopped variant's residual offset
-------------------------------------

The residual row of ``signoff/chop.toml`` read 30.6 uV (abs(mean) + 3 sigma of 100 samples at tt,
commit 5ebf689) against 25 uV: the spread alone fitted, the mean of 8.8 uV did not. Cause: not the
chopper's switches (a tenth of CH_N's or CH_P's drop moves the mean by 0.3 uV), but yelta_dda's own
systematic offset, which chopping cannot remove since stage 2 and the nodes D1 and O1 are not
chopped: yelta_dda reads 9.2 uV in the same deck and yelta_dda_chop 9.4 uV (no mismatch, tt, commit
06a956a). Of stage 2's demand, 24.5 uV at the input, about 12 uV is MP5's VSD (VDD - REF) over the
mirror's and 11 uV MN7's VDS, 18.5 mV under the tails' as MN8 (L = 3 um) sits under the pairs'
sources; MP5's gate current on O1 net of the mirror's on D1 takes -15 uV. Tried: the chopped DDA's
tail cuts at 1.25 um, not 10 um, which lower the tails' VDS by 14.5 mV toward MN7's: 21.9 uV at tt
(chop_residual, 100 samples, commit d2efbb4). Not kept: without mismatch the residual at fs_hot and
ff_hot moved from 4.4 and -7.4 uV to -11.4 and -14.3 uV, the worst corner from 9.4 uV (tt) to
14.3 uV (ff_hot), because a switch's drop does not track MN8's source level and MP5's gate current
grows when hot; the goal stands at every corner. The fix lies mostly in stage 2, which ``yelta``
shares: MP5 at the mirror's VSD and MN8's source at the pairs'; MP5's gate current would need its
gate area copied on D1, about 16 pF more there. The row stays on the pending list.

The chopper's edge kick into O1
-------------------------------

The DC check (``signoff sim signoff/chop.toml chop_dc_check --corner tt`` on commit b0871ec) read the
running chopper 7.6 uV above the DC method at CLK 1 MHz and 15.2 uV at 2 MHz, against 2.5 uV: each
edge of PH kicked O1 - D1 by about 6 mV and OUT by up to 5 mV, and growing with f_chop it read as
charge into O1. Trial decks with PH from an ideal pulse, which read the same 7.6 uV, and one chopper
at a time replaced by ideal switches (ngspice ``sw`` elements on the drivers' gates; not kept)
located it: CH_A or CH_B ideal left 7.6 and 7.5 uV, CH_N or CH_P ideal 2.2 and 2.1 uV, both ideal
0.7 uV. At reltol 1e-5 and a 5 ns largest step the figures moved by under 0.05 uV. Cause: CH_N and
CH_P make before they break, so through each edge both sets tie D1 to O1, and the charge that a
switch moves then is shared by the two nodes' capacitances (MP5's gate on O1 is about four times
the mirror's gates on D1), while what the outgoing set's last device leaves at turn-off stays at its
own node. Each set's NMOS switched first and its PMOS last, and at VDD - 0.5 V the PMOS holds most
of the channel charge, so every edge moved charge from O1 to D1: D1 stepped up by 2.7 mV and O1 down
by 0.4 mV, and the currents at the switches' O1 and D1 terminals, less their steady values, gave
-22 fC into O1 and +5 fC into D1 over 60 ns. The 0.7 uV left with ideal switches is the overlap
tying O1 to D1, which stage 2 holds 0.5 mV apart. Fix: each set's NMOS now turns on and off after
its PMOS (``yelta_chop_driver_late``, a third inverter on each side), so the NMOS, with little
channel charge at that level, is the last: 0.90 uV at 1 MHz and 1.76 uV at 2 MHz, of the other
sign (``chop_dc_check`` on commit b35596c). The devices and the DC point are unchanged. In the same
trial deck, 12/0.13 um switches with the old order read 1.2 uV but moved the DC method's offset by
0.8 uV, a PMOS alone 5.2 uV, a 48 um NMOS 4.7 uV, and the new order with a 12 um NMOS 2.9 uV.
