Yelta bridge instrumentation amplifier
======================================

Yelta amplifies the differential output of a resistive pressure-sensor bridge by 10 V/V about a
reference at half the supply, in IHP SG13G2 with sg13_lv devices only. It runs from 1.08 to 1.32 V
over -40 to 85 C and holds its input offset without trim or chopping. The input stage is a
differential difference amplifier (DDA). Pair A takes the bridge, pair B takes the feedback tap
against REF, and both pairs share one PMOS mirror load. The second stage is a half-circuit of the
input stage: eight copies of the O1 side's load (MP5), input device (MN8, its gate at REF) and tail
unit (MN7), so its devices see the stack, current density and drain voltages of the O1 side, and the
channel-length residue that offsets a conventional two-stage amplifier cancels. The gain is set by
an on-chip divider of rppd units, R2 = 9.033 R1, and the DDA's two pairs. A static pin, TM, turns
the amplifier into a unity follower and routes its output to TEST, so a tester reads the input
offset directly, and a static enable, EN, powers it down. Yelta is delivered as one drawn hard macro
with its LEF abstract.

Design
------

::

    bridge  INP ──┐          ┌──────────── yelta_core ───────────────┐
    2.5 k   INN ──┤ pair A ──┤ PMOS mirror    half-circuit stage 2    ├── OUT ─┬─ 2 pF (ADC)
    REF ──────────┤ pair B ──┤ D1 (diode), O1 ─> 8 x (MP5, MN8, MN7)  │        ├─ R2 ─┐ TAP
           FB ────┘          │ tails MTA, MTB   RZ + CC, CT by TM     │        │      └─ R1 ─ REF
                             │ holds on D1, O1 to VDD while ENI = 0   │        │
                             │ switch pairs on each tail, sink unit   │        └─ TG_X ─ TEST
                             └───────────────────────────────────────┘
    yelta_bias: IBIAS ─> NB (tails and sinks); EN ─> ENI, NB clamped to VSS while EN = 0
    yelta_testmode: FB = TAP at TM = 0 (TG_N), FB = OUT at TM = 1 (TG_T); TEST = OUT at TM = 1 (TG_X)

====================  ===================================================================================
block                 contents
====================  ===================================================================================
``yelta_bias``        IBIAS into a diode of one tail unit (two 30/10 um in series), NB through a 50
                      kohm and 2 pF filter to the tails and the stage-2 sinks; EN's weak pull-down, two
                      inverters (ENB, ENI) and the NB clamp, on while EN = 0
``yelta_dda``         pairs A and B (100/8 um units, weak inversion), PMOS mirror (60/6 um), two tails of
                      series-stacked units, each unit with two 10/0.13 um NMOS switches in series on
                      its drain side, off while ENI = 0; PMOS holds (3/3 um) on D1 and O1, on while
                      ENI = 0
``yelta_stage2``      eight half-circuit copies of the O1 side (MN8 600/3 um, at the input devices'
                      W/L), each of MN7's 16 units with the tails' switch pair, Miller RZ and CC
                      (4.5 pF), CT (18 pF, four MIM units) switched beside CC in test mode
``yelta_divider``     R1 and R2 of rppd units (2.4/180 um), 195 kohm in all
``yelta_testmode``    TM's weak pull-down, two inverters and the transmission gates TG_N, TG_T and TG_X
====================  ===================================================================================

Each block is drawn by its own script in ``layout/``: the core (``yelta_core``: the DDA and stage
2, ``core.py``), the bias (``bias.py``), the divider (``divider.py``) and the test-mode block
(``testmode.py``). ``layout/yelta.py`` assembles them into the macro ``yelta``, 345.1 by 281.2 um
(97,035 um2, 0.0970 mm2), with the supply on two rings, whose sides carry the VDD and VSS pins as
TopMetal1 straps, and the eight signal pins on Metal3 at its top edge. The core stands CT's four
MIM units two by two over its sink array, and the column left of it holds the divider with the
test-mode block at its side and the bias above both. Each leaf and the macro are DRC
clean on the kit's KLayout deck and LVS matched by netgen against Magic's extraction, and the
macro's LEF abstract (written by Magic from its GDS) holds its size, its ten pins with their
DIRECTION and USE (REF, IBIAS, OUT and TEST analog) and obstructions over all other metal. Placed
alone under the kit's OpenROAD power grid, every VDD and VSS shape is connected (runs [signoff] and
[macro]).

==================  ==============  ===========  ===========  =============================================
cell                size (um)       area (um2)   wiring (fF)  row on the block alone (tt, ss_cold, ff_hot)
==================  ==============  ===========  ===========  =============================================
``yelta_core``      245.1 x 256.8   62,939       5,055        systematic offset as a follower: 9.2, 8.5,
                                                              3.6 uV (at most 50)
``yelta_bias``      65.8 x 53.4     3,518        157          NB at 5 uA: 299.9, 350.7, 250.0 mV (200 to 400)
``yelta_divider``   41.5 x 189.6    7,869        750          R2/R1 against 9.03258: 0.011, 0.011, 0.012%
                                                              (at most 0.1)
``yelta_testmode``  22.7 x 26.5     601          47           TG_X at 1 Gohm: 234, 569, 167 ohm (at most 1k)
``yelta``           345.1 x 281.2   97,035       6,490        closed-loop gain: 9.996, 10.004, 9.984 V/V
==================  ==============  ===========  ===========  =============================================

Each cell's row is that of its own configuration (``signoff/core.toml``, ``bias.toml``,
``divider.toml``, ``testmode.toml`` and ``macro.toml``), which simulates Magic's extraction with a
device for each finger (extracted, runs [signoff] and [macro]).

.. image:: yelta_layout.png
   :alt: yelta macro layout

.. image:: core_layout.png
   :alt: yelta_core layout

Views of the macro: the GDS and the LEF are built from the committed scripts by ``make layout`` and
``make lef`` (``build/gds/yelta.gds``, ``build/lef/yelta.lef``), the netlist is
``ip/yelta.spice`` over the block files of ``ip/``, the macro's extracted netlist is written by
``signoff extract signoff/macro.toml yelta``, and the leaves' extractions with their fingers merged
by ``make merged`` (``build/merged/``). None of these builds is committed.

There is no logic in Yelta. TM and EN are each decoded by two inverters, so the IP has no digital
block, no digital flow and no logic fault.

Pins
----

=======  ======================  =========================================================================
pin      level                   function
=======  ======================  =========================================================================
VDD      1.08 to 1.32 V          supply
VSS      0 V                     ground
INP      VDD/2 +- 10 mV          bridge output, 2.5 kohm source (5 kohm arms)
INN      VDD/2 +- 10 mV          bridge output, 2.5 kohm source
REF      VDD/2                   output reference, the divider's foot and the reference gates of pair B
                                 and MN8; driven from a low impedance (50 ohm in every bench)
IBIAS    about 0.3 V             5 uA pushed into an NMOS diode (0.25 to 0.35 V over the corners)
TM       0 or VDD, static        0 selects gain 10, VDD the unity follower with OUT on TEST; pulled
                                 down inside (1.22 uA at VDD, tt, run [characterise]), so an open
                                 pin selects gain 10
EN       0 or VDD, static        VDD runs the amplifier, 0 powers it down; pulled down inside like TM
                                 (nothing at 0), so an open pin powers it down
OUT      REF +- 200 mV           amplifier output; drives 2 pF and the on-chip divider
TEST     REF + offset            the follower's output in test mode, open in normal mode; load 1 Gohm or
                                 more, 10 pF or less
=======  ======================  =========================================================================

In normal mode OUT - REF = 10 (V(INP) - V(INN) + Vos). In test mode, with the bridge balanced,
TEST - REF = Vos. With EN at 0 or open, NB is clamped to VSS, D1 and O1 are held at VDD, and the
switch pairs open the drain of every tail and sink unit. What the amplifier then draws from VDD and
REF is leakage and gate current (section Power-down and wake). OUT rests near REF through the
divider, and the 5 uA pushed into IBIAS may keep flowing into its diode.

Conditions and levels
---------------------

Unless a table says otherwise, every figure is taken with the bridge's 2.5 kohm sources at a common
mode of VDD/2, REF at VDD/2 through 50 ohm, 5 uA into IBIAS, 2 pF on OUT and the tester's 1 Gohm on
TEST. The five corners are the specification's: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), fs_hot
(fast NMOS with slow PMOS, 1.08 V, 85 C), ff_cold (1.32 V, -40 C) and ff_hot (1.32 V, 85 C).

Each figure is marked with its level. *Extracted* figures simulate all four leaves (core, bias,
divider and test mode) from Magic's extraction with its wiring capacitance, with the parallel
fingers of every device merged into one device of as many fingers (``make merged``,
``layout/merge_fingers.py``). Signoff takes this netlist as the project's own extraction, and checks
that it matches the schematic and that it holds Magic's capacitance. Two kinds of extracted figures
simulate Magic's own netlist instead, with a device for each finger. They are the rows of the
per-leaf and macro configurations (``signoff/core.toml``, ``bias.toml``, ``divider.toml``,
``testmode.toml`` and ``macro.toml``, in the cell table above), and the runs that the table of runs
marks "Magic's netlist". *Schematic* figures simulate every block from its schematic with junction
areas and estimated wire loads. *Model* figures come from ``model/yelta_model.py`` with parameters
from block benches at the same corner. Each figure names its run by the key of the table of runs at
the end of this page.

Without mismatch the corner figures of the two extractions agree closely. Over the five corners the
largest differences are 7e-6 V/V in the closed-loop gain, 0.19 uV in the systematic offset, 0.43
deg in the phase margins, 0.0004 dB in the open-loop gain, 0.10 uA in the supply current and
0.05 nA in the power-down current (extracted, run [netlist], ``doc/netlist.rst``).

With mismatch they differ. The kit draws a device's width and length mismatch once for each
instance, so a merged device of N fingers carries one draw where Magic's netlist carries N, while
its threshold and mobility mismatch scale with its whole area in both. The merged netlists' samples
therefore spread wider, and the closed-loop gain's sigma over 200 samples is 11 to 13% higher at
every corner (0.0197 against 0.0176 V/V at tt, extracted, runs [gain-spread] and
[gain-spread-magic]). The samples of the two netlists are not the same parts.

Electrical characteristics
--------------------------

The rows of the specification and the project's own, worst over the five corners, over the loop
bench's three points (the bridge at -20 mV, balanced and +20 mV) and, where a row asks, over
fixed-seed mismatch samples (extracted, run [signoff]). The schematic column is the row's worst on
the schematic over the same corners and points (run [schematic]), blank where that run has no
figure.

.. list-table::
   :header-rows: 1
   :widths: 28 11 11 8 13 10 9 10

   * - parameter
     - limit
     - figure
     - unit
     - where
     - level
     - schematic
     - run
   * - systematic input offset, mismatch off
     - at most 50
     - 9.5
     - uV
     - tt
     - extracted
     - 9.3
     - [signoff]
   * - offset yield within +-3 mV, 1.08 V, -40 and 85 C
     - at least 95%
     - 100%
     - share
     - 200 samples
     - extracted
     -
     - [signoff]
   * - offset yield within +-2 mV (stretch)
     - at least 95%
     - 100%
     - share
     - 200 samples
     - extracted
     -
     - [signoff]
   * - closed-loop gain, mismatch off
     - 9.9 to 10.1
     - 9.975
     - V/V
     - fs_hot
     - extracted
     - 9.976
     - [signoff]
   * - closed-loop gain, mean +- 3 sigma of 200 samples (project row)
     - 9.9 to 10.1
     - 9.923 to 10.080
     - V/V
     - fs_hot, ff_cold
     - extracted
     -
     - [signoff]
   * - phase margin, unity follower, TEST loaded by 10 pF, over the input range
     - at least 50
     - 82.5
     - deg
     - ff_hot
     - extracted
     - 83.2
     - [signoff]
   * - phase margin, gain 10, over the input range
     - at least 55
     - 65.0
     - deg
     - ff_hot, -20 mV
     - extracted
     - 65.5
     - [signoff]
   * - offset read at TEST against the normal-mode offset, ratio to 10 uV + 5%
     - at most 1
     - 0.22
     - ratio
     - 800 samples
     - extracted
     -
     - [signoff]
   * - input noise at 10 kHz, bridge excluded
     - at most 50
     - 38.4
     - nV/rtHz
     - tt
     - extracted
     -
     - [signoff]
   * - supply current
     - at most 200
     - 105.2
     - uA
     - tt
     - extracted
     -
     - [signoff]
   * - open-loop gain, over the input range
     - at least 60
     - 67.9
     - dB
     - ss_cold
     - extracted
     - 67.9
     - [signoff]
   * - transfer error, -20 to +20 mV, tt
     - at most 2
     - 0.33
     - mV
     - tt
     - extracted
     - 0.32
     - [signoff]
   * - settled error after power-up and steps
     - at most 2
     - 0.60
     - mV
     - fs_hot
     - extracted
     -
     - [signoff]
   * - closed-loop bandwidth, slow, 85 C (stretch)
     - at least 300
     - 379
     - kHz
     - ss at 85 C
     - extracted
     - 373
     - [signoff]
   * - model against transistors, closed-loop gain
     - at most 0.2
     - 0.0022
     - %
     - ff_hot
     - model, extracted
     -
     - [signoff]
   * - wait for the offset read at TEST after TM rises (project row)
     - at most 20
     - 2.92
     - us
     - fs_hot
     - extracted
     -
     - [signoff]
   * - VDD and REF current in power-down, EN low (project row)
     - at most 1000
     - 291
     - nA
     - ff_hot
     - extracted
     -
     - [signoff]
   * - the same at tt (project goal)
     - at most 100
     - 19.6
     - nA
     - tt
     - extracted
     -
     - [signoff]
   * - wake from EN rising to OUT within 0.2 mV (project row)
     - at most 50
     - 37.8
     - us
     - fs_hot
     - extracted
     -
     - [signoff]

The rows over mismatch samples read light decks, which compute only the figures that the rows
judge. On the same 20 fixed-seed samples they read the offset within 0.003 uV, the test-mode
agreement ratio within 0.0006 and the gain within 2e-6 V/V of the full benches, and every count of
samples within a limit alike (extracted, run [light], ``doc/light_decks.rst``).

Figures by corner
-----------------

Without mismatch, except the random offset's sigma, which the model projects from the kit's
mismatch. The phase margins are the worst of the loop bench's three points (the bridge at -20 mV,
balanced and +20 mV). Each row names its level and run.

==================================  =======  =======  =======  =======  =======  =========  ===========
figure                              tt       ss_cold  fs_hot   ff_cold  ff_hot   level      run
==================================  =======  =======  =======  =======  =======  =========  ===========
systematic input offset (uV)        9.5      8.7      5.3      7.1      7.1      extracted  [signoff]
systematic input offset (uV)        9.3      8.6      5.0      6.9      7.6      schematic  [schematic]
closed-loop gain (V/V)              9.994    10.003   9.975    10.008   9.983    extracted  [signoff]
closed-loop gain (V/V)              9.995    10.004   9.976    10.009   9.984    schematic  [schematic]
open-loop gain, balanced (dB)       68.1     69.9     65.8     71.1     66.6     extracted  [signoff]
open-loop gain, -20 mV (dB)         65.4     70.6     59.5     70.0     61.1     extracted  [signoff]
first-stage gain A1 (V/V)           20.6     22.6     16.7     27.2     19.4     extracted  [signoff]
-3 dB bandwidth (kHz)               508      575      367      808      477      model      [model]
random offset, sigma (uV)           322      316      328      314      328      model      [model]
input noise at 10 kHz (nV/rtHz)     38.4     32.1     45.5     29.9     44.0     model      [model]
phase margin, follower (deg)        90.2     92.9     93.9     82.8     82.5     extracted  [signoff]
phase margin, gain 10 (deg)         69.8     71.0     69.5     66.7     65.0     extracted  [signoff]
phase margin, gain 10, balanced     74.6     74.3     76.9     70.7     74.6     model      [model]
==================================  =======  =======  =======  =======  =======  =========  ===========

At the nine crossings of the ranges that no locked corner names (slow and fast devices with the
extremes of resistance and capacitance, and slow NMOS with fast PMOS, at the ends of supply and
temperature), each block's shortest bench is held to every row whose figure it prints: 81
judgements, of which one misses. The open-loop gain at the bridge's -20 mV end reads 58.98 dB at
ff_hot_low (ff, 1.08 V, 85 C), where MN8 runs in triode, against 60 dB, a row that the
specification states at ss_cold only. The transfer error there is 0.92 mV, within its 2 mV
(extracted, run [crossings], ``doc/crossings.rst``).

The model's phase margin in gain 10 at balance reads 2.6 deg above the loop bench's on transistors
at tt and 3.2 deg above it at ff_cold (72.0 and 67.5 deg at balance, extracted, run [plots]). The
model's loop is the open-loop gain measured against pair B's input with the loop closed at DC, times
the divider's feedback factor with the pole at pair B's gate; the cause of the difference has not
been traced. The model's closed-loop gain agrees with the transistor channel within 0.0022% at every
corner (run [model], ``doc/model.rst``). The model holds the balanced operating point; the loss of
stage-2 gain at the low end of the range (MN8 in triode, design review R12) is in the transistor
rows above.

Transfer and linearity
----------------------

.. image:: transfer_error.png
   :alt: OUT - REF - 10 Vin against the bridge input at the five corners

The error OUT - REF - 10 Vin over the bridge's +-20 mV, in 0.5 mV steps, is 0.33 mV at most at tt
and 0.65 mV at most at fs_hot, where the gain is lowest (extracted, run [plots]). Most of it is the
gain's own error. The deviation from the best straight line over +-20 mV, in 0.05 mV steps, is
0.17 to 0.32 mV, or 0.09 to 0.16% of the 200 mV full scale (model, run [model]). The same figure on
the transistor channel's 5 mV steps is 0.10 to 0.21 mV (extracted, run [model]).

=======  ==========================  ============================  ==============================
corner   line deviation, model (mV)  line deviation, channel (mV)  worst error, model (mV)
=======  ==========================  ============================  ==============================
tt       0.243                       0.167                         0.404
ss_cold  0.316                       0.206                         0.424
fs_hot   0.210                       0.136                         0.689
ff_cold  0.217                       0.148                         0.311
ff_hot   0.173                       0.104                         0.668
=======  ==========================  ============================  ==============================

The channel's column is extracted, on the transfer bench's 5 mV steps; the other two are model. All
three are run [model].

Offset and gain over mismatch
-----------------------------

.. image:: mismatch_histograms.png
   :alt: input offset and closed-loop gain over 200 mismatch samples

Over 200 fixed-seed mismatch samples at tt and 1.08 V the input offset has a sigma of 323 uV at
-40 C and 338 uV at 85 C, and the extremes are -832 and +1,101 uV (extracted, run [plots]). The
model projects a sigma of 315 and 329 uV at these conditions, so under 1e-6 ppm of parts fall
outside +-3 mV and 0.0012 ppm outside +-2 mV (model, run [model]). Every one of the 200 samples lies
within +-2 mV.

The closed-loop gain over 200 samples at tt has a mean of 9.9944 and a sigma of 0.0197 V/V, from
9.930 to 10.047 (extracted, run [plots]). Its mean +- 3 sigma lies within 9.923 to 10.080 V/V at
every corner (extracted, run [signoff]), and every sample of every corner lies within 1% of
10 V/V (extracted, run [gain-spread]).

=======  =====================  =========================  ===================  ===================  ====================
corner   sigma(G), model (V/V)  outside +-1%, model (ppm)  sigma(G), merged     abs(mean - 10) +     sigma(G), Magic's
                                                           (V/V)                3 sigma, merged      netlist (V/V)
                                                                                (V/V)
=======  =====================  =========================  ===================  ===================  ====================
tt       0.0169                 0.011                      0.0197               0.0646               0.0176
ss_cold  0.0202                 0.86                       0.0239               0.0744               0.0215
fs_hot   0.0146                 0.15                       0.0171               0.0766               0.0152
ff_cold  0.0206                 3.5                        0.0242               0.0803               0.0218
ff_hot   0.0146                 0.008                      0.0171               0.0687               0.0152
=======  =====================  =========================  ===================  ===================  ====================

The model's figures are run [model]. The samples' figures are extracted from 200 fixed-seed samples
at each corner, on the merged netlists in run [gain-spread] and on Magic's netlist in run
[gain-spread-magic], both on the same design. The model's sigma(G) lies 4 to 6% under that of
Magic's netlist, and the merged netlists' reads higher for the reason given under Conditions and
levels.

Noise
-----

.. image:: noise_density.png
   :alt: input noise density from 0.1 Hz to 1 MHz at tt

The input-referred noise at tt, with the bridge noiseless, is 38.4 nV/rtHz at 10 kHz, 4.49 uV rms
from 0.1 to 10 Hz and 34.5 uV rms from 0.1 Hz to 1 MHz (extracted, run [plots]). The bridge's own
2.5 kohm at each input adds 9.1 nV/rtHz, and the two bands then read 4.49 and 35.7 uV rms. The
mirror load sets the largest share at 10 kHz (26.6 nV/rtHz), then the divider (17.0) and each input
pair (15.4) (schematic, run [noise-devices], on the design before MN8 was shortened and before the
power-down cuts; not rerun). At the other corners the noise at 10 kHz is 29.9 to 45.5 nV/rtHz
(model, run [model], in the table above).

Stability
---------

.. image:: loop_gain.png
   :alt: loop gain in gain 10 and as a follower at tt and ff_cold

The loop is broken at FB, pair B's gate, with two injections. With the bridge balanced, at tt the
phase margin is 72.0 deg at 352 kHz in gain 10 and 90.2 deg at 937 kHz as a follower; at ff_cold
67.5 deg at 500 kHz and 82.8 deg at 1,426 kHz (extracted, run [plots]). Over the input range the
least gain-10 margin is 65.0 deg, at ff_hot with the bridge at -20 mV, where MN8 runs in triode
(extracted, run [signoff]). Design review R12 records how MN8 was shortened to hold it. The
compensation is RZ with CC = 4.5 pF in gain 10, and CT = 18 pF switched beside CC in test mode, so
the follower holds its margin with the tester's capacitance on TEST.

With REF fed through 50 ohm, the loop broken at FB reads negative at DC at ff_cold. The divider's
current moves REF through the source resistance, and pair B's reference gate carries REF to OUT as
positive feedback. This REF loop has a gain of 0.65 at tt and 1.03 at ff_cold with FB held
(extracted, run [plots]). Nearly all of it passes pair B's reference gate, since stage 2's REF gates
alone make a loop of 0.014 at ff_cold (schematic, run [ref-loop], before MN8 was shortened and
before the power-down cuts, which add no REF gate; not rerun). It acts only while FB is held. In the
closed loop pair B sees TAP - REF, which the divider fixes whatever REF's source, and the Nyquist
curve of T encircles -1 once counterclockwise, as a stable loop with one open-loop pole in the right
half plane requires (extracted, run [plots]). With REF at its source the same break reads +358 at DC
and the margins move by 0.2 deg at most.

The source resistance of REF enters the gain as (1 + R_REF / (R1 + R2)), with R1 + R2 = 195 kohm:
50 ohm raises the gain by 0.026%, and 1 kohm would raise it by 0.51% (model, run [model]).

Phase margin as a follower against the capacitance on TEST (the tester's 1 Gohm beside it):

=======  =====  =====  =====  =====  =====  =========  ==============
corner   0 pF   5 pF   10 pF  15 pF  20 pF  level      run
=======  =====  =====  =====  =====  =====  =========  ==============
tt       98.1   94.2   90.2   86.2   82.4   extracted  [characterise]
ss_cold  107.8  100.9  92.9   86.8   83.1   extracted  [characterise]
fs_hot   100.1  97.1   94.0   90.9   87.9   extracted  [characterise]
ff_cold  94.8   88.9   82.8   77.2   72.4   extracted  [characterise]
ff_hot   90.1   86.3   82.5   78.9   75.5   extracted  [characterise]
=======  =====  =====  =====  =====  =====  =========  ==============

The figures are in degrees. TEST is rated for 10 pF or less, where the least margin is 82.5 deg
(ff_hot), and 20 pF still leaves 72.4 deg (ff_cold).

Start-up and recovery
---------------------

After supply ramps of 1 us and 100 us, OUT is within 0.27 mV of the mode's gain 50 us after the
ramp, with 10 mV at the bridge, in both modes at ff_cold, ss_cold and ff_hot. OUT and O1 released
from every pair of rails return within 1.2 mV in 20 us and 0.26 mV in 50 us. After the bridge is
driven to +-100 mV for 30 us, OUT returns within 2 mV in 4.6 us from VDD and in 17.5 us from VSS in
gain 10 (ff_hot; 13.6 us at ff_cold and 16.1 us at ss_cold from VSS), and within 1 us as a
follower. No run ends at a rail. These figures are extracted on Magic's netlist, run [recovery],
before the power-down cuts; it was not rerun. The return from VSS is the slower one, set by stage
2's large-signal return from OUT at VSS, which has not been traced further.

Common-mode and supply rejection
--------------------------------

Input-referred, in normal mode, with REF held by its own source. The common mode is applied by
lifting the bridge at its foot, and DC is read at 0.1 Hz.

=======  ============  ===============  ============  ===============  =========  ==============
corner   CMRR DC (dB)  CMRR 1 kHz (dB)  PSRR DC (dB)  PSRR 1 kHz (dB)  level      run
=======  ============  ===============  ============  ===============  =========  ==============
tt       70.1          70.1             82.0          58.1             extracted  [characterise]
ss_cold  69.9          69.9             80.1          59.0             extracted  [characterise]
fs_hot   68.2          68.2             78.1          55.8             extracted  [characterise]
ff_cold  73.2          73.2             90.3          61.3             extracted  [characterise]
ff_hot   70.6          70.6             94.5          57.7             extracted  [characterise]
=======  ============  ===============  ============  ===============  =========  ==============

Over 50 fixed-seed mismatch samples at tt the CMRR is at least 68.6 dB at DC and at 1 kHz (mean
70.1 dB, sigma 0.75 dB), and the PSRR at least 80.4 dB at DC (mean 81.9 dB) and 58.1 dB at 1 kHz
(extracted, run [characterise]). The samples spread little about the corner's figure, so the
rejection is set by systematic terms rather than by mismatch.

Input common-mode range
-----------------------

The bridge's common mode is swept in 10 mV steps in normal mode, with the gain read from -10 to
+10 mV at each step. The gain bound is where the gain stays within 9.9 to 10.1 V/V, the offset
bound where the offset stays within 50 uV of its value at VDD/2. Pair B's common mode stays at
REF, so the two pairs' operating points part as the bridge's common mode leaves VDD/2, and the gain
moves by 1.0 to 1.4% per 100 mV. A ratiometric bridge holds its common mode at VDD/2, which lies
inside every range.

=======  ==========  ===============  =================  =====================  =========  ==============
corner   VDD/2 (mV)  gain bound (mV)  offset bound (mV)  gain slope (%/100 mV)  level      run
=======  ==========  ===============  =================  =====================  =========  ==============
tt       600         530 to 690       450 to 760         1.19                   extracted  [characterise]
ss_cold  540         480 to 610       410 to 700         1.40                   extracted  [characterise]
fs_hot   540         480 to 650       420 to 630         1.22                   extracted  [characterise]
ff_cold  660         570 to 750       440 to 880         1.01                   extracted  [characterise]
ff_hot   660         580 to 770       500 to 820         1.01                   extracted  [characterise]
=======  ==========  ===============  =================  =====================  =========  ==============

The offset moves 22 to 39 uV per 100 mV of common mode about VDD/2 (extracted, run
[characterise]).

Output swing
------------

OUT - REF with the bridge swept to +-80 mV in normal mode. The gain bound is where the incremental
gain stays within 1% of 10 V/V, the error bound where abs(OUT - REF - 10 Vin) stays within 2 mV.
The bridge's full scale needs +-200 mV.

=======  ================  =================  =========  ==============
corner   gain bound (mV)   error bound (mV)   level      run
=======  ================  =================  =========  ==============
tt       -410 to 359       -458 to 408        extracted  [characterise]
ss_cold  -391 to 329       -443 to 388        extracted  [characterise]
fs_hot   -294 to 274       -338 to 323        extracted  [characterise]
ff_cold  -521 to 424       -573 to 478        extracted  [characterise]
ff_hot   -429 to 388       -463 to 408        extracted  [characterise]
=======  ================  =================  =========  ==============

Settling
--------

The bridge steps from balance to +20 mV, to -20 mV, to -10 mV and back to -20 mV with 10 ns edges,
into the 2 pF load, so that two steps end at the low end of the range (OUT = REF - 200 mV), where
MN8 runs in triode. Each level is held 60 us. The time runs from the start of each edge until
OUT - REF stays within 0.1% of the step about its final value, the mean of the level's last 15 us.

=======  ================  ==================  ==================  ==================  =========  ==============
corner   0 to +20 mV (us)  +20 to -20 mV (us)  -20 to -10 mV (us)  -10 to -20 mV (us)  level      run
=======  ================  ==================  ==================  ==================  =========  ==============
tt       1.90              1.67                1.61                2.05                extracted  [characterise]
ss_cold  1.63              1.45                1.34                1.51                extracted  [characterise]
fs_hot   2.82              3.21                5.90                6.44                extracted  [characterise]
ff_cold  1.36              1.46                1.38                1.49                extracted  [characterise]
ff_hot   2.03              2.85                4.92                5.35                extracted  [characterise]
=======  ================  ==================  ==================  ==================  =========  ==============

The two 100 mV steps between OUT = REF - 200 mV and REF - 100 mV settle slowest hot, where MN8's
triode lowers stage 2's gain (design review R12) and the step disturbs the bias line NB, which
recovers with a time constant near 6 us (fs_hot): there they take longer than the full-scale step,
6.44 us at fs_hot against its 3.21 us. Magic's netlist, a device for each finger, reads the same two steps 0.7 us slower when hot,
6.64 and 7.19 us at fs_hot and 5.62 and 6.04 us at ff_hot, and every other step within 0.15 us of
the table (run [settling-fingers]). An ADC that samples 6 us or more after a full-scale step sees
the 0.1% band at every corner; after a 100 mV step that ends at -200 mV it waits 7.2 us at fs_hot.

Supply current
--------------

The VDD pin plus the 5 uA into IBIAS, bridge balanced and settled. The weak pull-down draws the TM
pin's current from the TM driver in test mode, outside the supply current.

=======  ===========  =========  =================  =========  ==============
corner   normal (uA)  test (uA)  TM pin, test (uA)  level      run
=======  ===========  =========  =================  =========  ==============
tt       105.15       105.14     1.22               extracted  [characterise]
ss_cold  101.95       101.95     1.11               extracted  [characterise]
fs_hot   105.08       105.07     0.82               extracted  [characterise]
ff_cold  106.09       106.07     2.26               extracted  [characterise]
ff_hot   106.70       106.65     1.30               extracted  [characterise]
=======  ===========  =========  =================  =========  ==============

The supply row reads 105.2 uA at tt (extracted, run [signoff]), 35 to 39 us after a 1 us supply
ramp, before the bias filter has settled. With the bridge balanced, REF draws nothing from the
chip's reference buffer in normal mode: the divider pushes 0.3 to 1.6 nA into it at the five corners
(``iref_ua`` of the supply bench, extracted, ``bash .ci/run`` on a clean clone of commit 624cd29,
whose rows read as in [signoff]), and that current came from VDD. Away from balance REF carries the
divider's current (OUT - REF)/(R1 + R2) both ways, about 1.0 uA at OUT - REF = +-200 mV with
R1 + R2 = 195 kohm, so the reference buffer must both sink and source it. After power-up the supply
current and OUT settle in 35.4 to 48.5 us (extracted, run [production]).

Power-down and wake
-------------------

With EN driven low through 1 kohm, the bridge at +20 mV and 5 uA pushed into IBIAS, the VDD and REF
pin currents are the means of 150 to 200 us of a transient after a 1 us supply ramp
(``benches/powerdown.sp``). Row ``pd_current`` is their sum, with REF counted where the chip's
reference buffer sources it, since current that the IP pushes into REF came from VDD and counts
there already. After EN rises in 10 ns through 1 kohm, the wake is the time until OUT stays within
0.2 mV of its final value (``benches/wake.sp``).

=======  =========  =========  ===============  ===================  ============  ==========  =========  =========
corner   VDD (nA)   REF (nA)   pd_current (nA)  OUT - REF, off (mV)  NB, off (mV)  wake (us)   level      run
=======  =========  =========  ===============  ===================  ============  ==========  =========  =========
tt       18.2       1.4        19.6             -0.28                12.3          32.8        extracted  [signoff]
ss_cold  1.67       0.04       1.70             -0.01                11.8          31.9        extracted  [signoff]
fs_hot   43.9       42.5       86.4             -9.29                13.8          37.8        extracted  [signoff]
ff_cold  58.1       -0.17      58.1             -0.02                8.8           28.4        extracted  [signoff]
ff_hot   208.8      82.4       291.3            -14.8                12.2          33.4        extracted  [signoff]
=======  =========  =========  ===============  ===================  ============  ==========  =========  =========

The bounds are 1 uA and 50 us at every corner (project rows ``pd_current`` and ``wake_us``), and the
goal of 100 nA at tt (row ``pd_current_tt``) is met. In power-down NB is clamped to VSS, D1 and O1
are held at VDD, and the pair of switches on the drain side of every tail unit and of each of MN7's
16 units is open, so no branch carries its bias. What remains is leakage and gate current. At
ff_hot the weak pull-downs of EN and TM (four 0.3/10 um NMOS each, their gates at VDD) and their
inverters draw about 80 nA in each of the bias and test-mode blocks, and the DDA's switches about
34 nA (schematic, with the blocks' supplies split in a copy of the power-down bench,
``doc/failures.rst``). OUT rests near REF through the divider, pulled below it when hot by the
leakage that MN8 draws out of OUT and the divider feeds from REF.

Before the switches, with NB clamped but the units' drains left connected, the same bench read 478
nA at VDD and 1,117 nA at REF at ff_hot and 36 and 73 nA at tt, with OUT 198 mV under REF at ff_hot
(extracted, run [powerdown-uncut]). The NB mirror family runs in weak inversion, and with NB clamped
each unit still carried a few percent of its bias at ff, 85 C (design review R17).

Most of the wake is NB rising from its clamp through the bias filter's 50 kohm into the gates of the
tails and sinks. The EN pin draws its pull-down's current from its driver while high and nothing
while low. With the hold on O1 left out (the planted fault ``o1_hold_missing``), MP5's gate floats
in power-down and ``pd_current`` reads 2.5 to 4.0 uA, failing the row at every corner (extracted,
run [signoff], faults item).

Half-circuit stage 2 against a conventional stage 2
---------------------------------------------------

The same channel with a conventional stage 2 (MP5 at the load's current density and a sink sized by
the mirror ratio, with no MN8, and the same power-down cut) reads a systematic offset of 95 to
160 uV. The half-circuit stage 2 reads 5.0 to 9.3 uV, a reduction of 92.8% at ff_cold to 96.4% at
fs_hot (schematic, run [technique], ``doc/technique.rst``).

=======  =================  =================  =============
corner   half-circuit (uV)  conventional (uV)  reduction (%)
=======  =================  =================  =============
tt       9.3                -134.0             93.1
ss_cold  8.6                -160.2             94.6
fs_hot   5.0                -138.8             96.4
ff_cold  6.9                -95.0              92.8
ff_hot   -7.6               -110.5             93.1
=======  =================  =================  =============

Production test
---------------

Each part is tested once at 1.2 V and 27 C, with the surroundings of the benches and TM and EN
driven through 1 kohm with 10 ns edges. The limits hold every part that passes within the
specification's offset and gain over the whole range of supply and temperature, and screen
power-down and the wake from it. ``doc/production_test.rst`` gives the guard bands and the tester's
assumed accuracy (run [production]).

==============  ====  ====  ========  ===============  =========  ========================
step            EN    TM    bridge    read             wait (us)  limits
==============  ====  ====  ========  ===============  =========  ========================
1 power up      VDD   0     balanced  IDD              150        94.2 to 199.0 uA
2 test mode     VDD   VDD   balanced  TEST - REF, IDD  20         +-2737 uV
3 normal mode   VDD   0     balanced  none             20
4 first point   VDD   0     +20 mV    OUT - REF        50         gain 9.9287 to
5 second point  VDD   0     -20 mV    OUT - REF        50         10.0523 V/V
6 EN open       open  0     +20 mV    IDD + IREF       100        at most 583 nA
7 EN low        0     0     +20 mV    IDD + IREF       50         at most 583 nA
8 wake          VDD   0     +20 mV    OUT - REF        50         step 4's reading +-0.4 mV
==============  ====  ====  ========  ===============  =========  ========================

IDD is read against the same limits in steps 1 and 2. The gain is (OUT(+20 mV) - OUT(-20 mV)) /
40 mV. At step 6 the tester leaves EN open, so that only the pin's weak pull-down powers the part
down, at step 7 it drives EN to 0, and at step 8 it reads OUT - REF after the wake against its
reading at step 4. IREF is what the part draws from the tester's REF source, counted as in row
``pd_current``. The benches' longest waits are 48.5 us after power-up, 2.92 us after TM rises,
15.95 us at a bridge point, 15.4 us with EN open and 37.8 us for the wake (extracted, run
[production]). CI holds the wait after TM rises to 20 us at every corner (project row
``production_settle``). With a 1 ms integration for each of the eight reads the test takes 8.5 ms a
part.

The power-down screen's limit is twice the largest reading of the corners, 291.4 nA at ff_hot, since
a part at the test condition draws less than the fastest process at its highest temperature and
supply and no power-down run samples mismatch. A good part reads 19.7 nA at tt with EN open or low.
The planted fault ``o1_hold_missing``, read by the same bench at the test condition, draws 3,070 nA
with EN open and 3,069 nA with EN low and fails both reads, while its wake (33.9 us) passes
(extracted, run [production]).

Runs
----

Every run below is on the design of this page, with the power-down cuts, except those marked
"before the power-down cuts"; the runs marked "before R12" are also on the design with MN8 at
1,600/8 um. The extracted runs simulate the merged extraction of all four leaves, except those
marked "Magic's netlist", which simulate Magic's own extraction of them, a device for each finger.

=====================  =========================================================================  ==========
key                    run                                                                        level
=====================  =========================================================================  ==========
[signoff]              ``bash .ci/run`` on a clean clone of commit d042287 (2026-12-26):           extracted
                       ``signoff run`` on ``signoff/yelta.toml`` (every row, the noise row
                       included, and the planted faults) and on ``signoff/core.toml``,
                       ``bias.toml``, ``divider.toml``, ``testmode.toml`` and ``macro.toml``,
                       each ending SIGNOFF PASS; the five leaf and macro configurations on
                       Magic's netlist
[schematic]            ``signoff sim signoff/yelta.toml offset transfer loop --corner              schematic
                       tt,ss_cold,fs_hot,ff_cold,ff_hot --schematic`` on commit d042287
[macro]                ``signoff run signoff/macro.toml`` within the [signoff] run, after its      extracted
                       ``make layout lef``: the macro's size, area, row, wiring and power grid
                       (``pdn_unconnected`` 0), on Magic's netlist
[netlist]              ``make netlist-check`` on commit 55ac70e (``doc/netlist.rst``), the         extracted
                       channel's corner benches on the merged netlists and on Magic's netlist
[production]           ``make production-test`` with its runs on commit 55ac70e and its page on    extracted
                       commit d75c5bb (``doc/production_test.rst``), with 100 fixed-seed samples
                       at the test condition and at each extreme, the production, power-up and
                       power-down benches at every corner, and the planted fault
                       ``o1_hold_missing`` at the test condition
[model]                ``make model`` on commit cd2824e (``doc/model.rst``); its channel           model
                       figures are extracted
[plots]                ``make plots JOBS=2`` on commit cd2824e                                     extracted
[characterise]         ``make characterise`` on commit 736559e (``doc/characterisation.rst``)      extracted
[settling-fingers]     ``signoff sim benches/datasheet.toml settling --corner tt,ss_cold,fs_hot,   extracted
                       ff_cold,ff_hot --samples 0 -D netlists=build/extracted`` on commit
                       50d3848, on Magic's netlist
[gain-spread]          ``make gain-spread JOBS=2`` on commit 6894246                               extracted
[gain-spread-magic]    ``make gain-spread`` on commit 9b03b7a, on Magic's netlist                  extracted
[crossings]            ``make crossings`` on commit 6894246 (``doc/crossings.rst``)                extracted
[light]                ``make light-decks`` on commit 6894246 (``doc/light_decks.rst``)            extracted
[technique]            ``make technique`` on commit 086dd4e (``doc/technique.rst``)                schematic
[powerdown-uncut]      ``signoff sim signoff/yelta.toml powerdown``, with the REF pin's current    extracted
                       printed, on the tree of commit d5af568, before the power-down cuts, on
                       Magic's netlist
[recovery]             ``make recovery JOBS=3`` on commit fbfcd0a, before the power-down cuts,     extracted
                       on Magic's netlist; not rerun
[ref-loop]             ``make ref-loop JOBS=2`` on commit 0882a6b, before R12 and before the       schematic
                       power-down cuts; not rerun
[noise-devices]        ``make noise-devices`` on commit 2695ce3, before R12 and before the         schematic
                       power-down cuts; not rerun
=====================  =========================================================================  ==========
