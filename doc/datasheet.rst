Yelta bridge instrumentation amplifier
======================================

Yelta amplifies the differential output of a resistive pressure-sensor bridge by 10 V/V about a
reference at half the supply, in IHP SG13G2 with sg13_lv devices only. It runs from 1.08 to 1.32 V
over -40 to 85 C and holds its input offset without trim or chopping. The input stage is a
differential difference amplifier (DDA). Pair A takes the bridge, pair B takes the feedback tap
against REF, and both pairs share one PMOS mirror load. The second stage is a half-circuit of the
input stage: eight copies of the O1 side's load (MP5), input device (MN8, its gate at REF) and
tail unit (MN7), so its devices see the stack, current density and drain voltages of the O1 side, and the channel-length residue
that offsets a conventional two-stage amplifier cancels. The gain is set by an on-chip divider of
rppd units, R2 = 9.033 R1, and the DDA's two pairs. A static pin, TM, turns the amplifier into a
unity follower and routes its output to TEST, so a tester reads the input offset directly, and a
static enable, EN, powers it down. Yelta is delivered as one drawn hard macro with its LEF
abstract.

Design
------

::

    bridge  INP ──┐          ┌──────────── yelta_core ───────────────┐
    2.5 k   INN ──┤ pair A ──┤ PMOS mirror    half-circuit stage 2    ├── OUT ─┬─ 2 pF (ADC)
    REF ──────────┤ pair B ──┤ D1 (diode), O1 ─> 8 x (MP5, MN8, MN7)  │        ├─ R2 ─┐ TAP
           FB ────┘          │ tails MTA, MTB   RZ + CC, CT by TM     │        │      └─ R1 ─ REF
                             └───────────────────────────────────────┘        └─ TG_X ─ TEST
    yelta_bias: IBIAS ─> NB (tails and sinks); EN ─> ENI, NB clamped to VSS while EN = 0
    yelta_testmode: FB = TAP at TM = 0 (TG_N), FB = OUT at TM = 1 (TG_T); TEST = OUT at TM = 1 (TG_X)

====================  ===================================================================================
block                 contents
====================  ===================================================================================
``yelta_bias``        IBIAS into a diode of one tail unit (two 30/10 um in series), NB through a 50
                      kohm and 2 pF filter to the tails and the stage-2 sinks; EN's weak pull-down, two
                      inverters (ENB, ENI) and the NB clamp, on while EN = 0
``yelta_dda``         pairs A and B (100/8 um units, weak inversion), PMOS mirror (60/6 um), two tails of
                      series-stacked units; PMOS holds (3/3 um) on D1 and O1, on while ENI = 0
``yelta_stage2``      eight half-circuit copies of the O1 side (MN8 600/3 um, at the input devices'
                      W/L), Miller RZ and CC (4.5 pF), CT (18 pF) switched beside CC in test mode
``yelta_divider``     R1 and R2 of rppd units (2.4/180 um), 195 kohm in all
``yelta_testmode``    TM's weak pull-down, two inverters and the transmission gates TG_N, TG_T and TG_X
====================  ===================================================================================

Each block is drawn by its own script in ``layout/``: the core (``yelta_core``: the DDA and stage
2, ``core.py``), the bias (``bias.py``), the divider (``divider.py``) and the test-mode block
(``testmode.py``). ``layout/yelta.py`` assembles them into the macro ``yelta``, 345.1 by 281.2 um
(97,035 um2, 0.0970 mm2), with the supply on two rings, whose sides carry the VDD and VSS pins on
TopMetal1, and the eight signal pins on Metal3 at its top edge. Each leaf and the macro are DRC
clean on the kit's KLayout deck and LVS matched by netgen against Magic's extraction, and the
macro's LEF abstract (written by Magic from its GDS) holds its size, its ten pins with their
direction and use (REF, IBIAS, OUT and TEST analog) and obstructions over all other metal. Placed
alone under the kit's OpenROAD power grid, every VDD and VSS shape is connected (runs [signoff] and
[macro]).

==================  ==============  ===========  ===========  =============================================
cell                size (um)       area (um2)   wiring (fF)  row on the block alone (tt, ss_cold, ff_hot)
==================  ==============  ===========  ===========  =============================================
``yelta_core``      246.2 x 318.0   78,276       4,264        systematic offset as a follower: 9.2, 8.6,
                                                              3.7 uV (at most 50)
``yelta_bias``      65.8 x 53.4     3,518        157          NB at 5 uA: 299.9, 350.7, 250.0 mV (200 to 400)
``yelta_divider``   41.5 x 189.6    7,869        750          R2/R1 against 9.03258: 0.011, 0.011, 0.012%
                                                              (at most 0.1)
``yelta_testmode``  22.7 x 26.5     601          47           TG_X at 1 Gohm: 234, 569, 167 ohm (at most 1k)
``yelta``           345.1 x 281.2   97,035       6,490        closed-loop gain: 9.996, 10.004, 9.984 V/V
==================  ==============  ===========  ===========  =============================================

.. image:: yelta_layout.png
   :alt: yelta macro layout

.. image:: core_layout.png
   :alt: yelta_core layout

Views of the macro: the GDS and the LEF are built from the committed scripts by ``make layout`` and
``make lef`` (``build/gds/yelta.gds``, ``build/lef/yelta.lef``), the netlist is
``ip/yelta.spice`` over the block files of ``ip/``, and the extracted netlist is written by
``signoff extract signoff/macro.toml yelta``. None of these builds is committed.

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
                                 down inside (1.2 uA at VDD, tt), so an open pin selects gain 10
EN       0 or VDD, static        VDD runs the amplifier, 0 powers it down; pulled down inside (1.2 uA
                                 at VDD, nothing at 0), so an open pin powers it down
OUT      REF +- 200 mV           amplifier output; drives 2 pF and the on-chip divider
TEST     REF + offset            the follower's output in test mode, open in normal mode; load 1 Gohm or
                                 more, 10 pF or less
=======  ======================  =========================================================================

In normal mode OUT - REF = 10 (V(INP) - V(INN) + Vos). In test mode, with the bridge balanced,
TEST - REF = Vos. With EN at 0 or open, NB is clamped to VSS and D1 and O1 are held at VDD, so every
branch of the amplifier is cut; OUT rests near REF through the divider, and the 5 uA pushed into
IBIAS may keep flowing into its diode.

Conditions and levels
---------------------

Unless a table says otherwise, every figure is taken with the bridge's 2.5 kohm sources at a common
mode of VDD/2, REF at VDD/2 through 50 ohm, 5 uA into IBIAS, 2 pF on OUT and the tester's 1 Gohm on
TEST. The five corners are the specification's: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), fs_hot
(fast NMOS with slow PMOS, 1.08 V, 85 C), ff_cold (1.32 V, -40 C) and ff_hot (1.32 V, 85 C).

Each figure is marked with its level. *Extracted* figures simulate all four leaves from Magic's
extraction, with wiring capacitance, except those of the runs that the table of runs marks "before
R12": these simulate the core from its extraction and the bias, divider and test-mode blocks on
their schematics, and come from the design before MN8 was shortened (design review R12) and
before EN. *Schematic*
figures simulate every block from its schematic with junction areas and estimated wire loads.
*Model* figures come from ``model/yelta_model.py`` with parameters from block benches at the same
corner. Each figure names its run by the key of the table of runs at the end of this page.

Electrical characteristics
--------------------------

The rows of the specification and the project's own, worst over the five corners, over the loop
bench's three points (the bridge at -20 mV, balanced and +20 mV) and, where a row asks, over
fixed-seed mismatch samples. Runs [signoff] and [noise].

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 8 16 10 8

   * - parameter
     - limit
     - figure
     - unit
     - where
     - level
     - run
   * - systematic input offset, mismatch off
     - at most 50
     - 9.5
     - uV
     - tt
     - extracted
     - [signoff]
   * - offset yield within +-3 mV, 1.08 V, -40 and 85 C
     - at least 95%
     - 100%
     - share
     - 200 samples
     - extracted
     - [signoff]
   * - offset yield within +-2 mV (stretch)
     - at least 95%
     - 100%
     - share
     - 200 samples
     - extracted
     - [signoff]
   * - closed-loop gain, mismatch off
     - 9.9 to 10.1
     - 9.976
     - V/V
     - fs_hot
     - extracted
     - [signoff]
   * - closed-loop gain, mean +- 3 sigma of 200 samples
     - 9.9 to 10.1
     - 9.930 to 10.076
     - V/V
     - ff_cold
     - extracted
     - [signoff]
   * - phase margin, unity follower, TEST loaded by 10 pF, over the input range
     - at least 50
     - 82.1
     - deg
     - ff_hot
     - extracted
     - [signoff]
   * - phase margin, gain 10, over the input range
     - at least 55
     - 65.4
     - deg
     - ff_hot, -20 mV
     - extracted
     - [signoff]
   * - offset read at TEST against the normal-mode offset, ratio to 10 uV + 5%
     - at most 1
     - 0.22
     - ratio
     - 800 samples
     - extracted
     - [signoff]
   * - input noise at 10 kHz, bridge excluded
     - at most 50
     - 38.4
     - nV/rtHz
     - tt
     - extracted
     - [noise]
   * - supply current
     - at most 200
     - 105.2
     - uA
     - tt
     - extracted
     - [signoff]
   * - open-loop gain, over the input range
     - at least 60
     - 67.9
     - dB
     - ss_cold
     - extracted
     - [signoff]
   * - transfer error, -20 to +20 mV, tt
     - at most 2
     - 0.31
     - mV
     - tt
     - extracted
     - [signoff]
   * - settled error after power-up and steps
     - at most 2
     - 0.59
     - mV
     - fs_hot
     - extracted
     - [signoff]
   * - closed-loop bandwidth, slow, 85 C (stretch)
     - at least 300
     - 378
     - kHz
     - ss at 85 C
     - extracted
     - [signoff]
   * - model against transistors, closed-loop gain
     - at most 0.2
     - 0.0022
     - %
     - ff_hot
     - model, extracted
     - [signoff]
   * - wait for the offset read at TEST after TM rises (project row)
     - at most 20
     - 2.91
     - us
     - fs_hot
     - extracted
     - [signoff]
   * - VDD current in power-down, EN low (project row)
     - at most 1000
     - 478
     - nA
     - ff_hot
     - extracted
     - [signoff]
   * - wake from EN rising to OUT within 0.2 mV (project row)
     - at most 50
     - 37.8
     - us
     - fs_hot
     - extracted
     - [signoff]

Figures by corner
-----------------

Without mismatch, except the random offset's sigma, which the model projects from the kit's
mismatch. The phase margins are the worst of the loop bench's three points (the bridge at -20 mV,
balanced and +20 mV). Each row names its level and run.

==================================  =======  =======  =======  =======  =======  =========  =========
figure                              tt       ss_cold  fs_hot   ff_cold  ff_hot   level      run
==================================  =======  =======  =======  =======  =======  =========  =========
systematic input offset (uV)        9.5      8.7      5.2      7.0      7.3      extracted  [signoff]
closed-loop gain (V/V)              9.996    10.004   9.976    10.009   9.984    extracted  [model]
open-loop gain, balanced (dB)       68.1     69.9     65.8     71.1     66.6     extracted  [signoff]
open-loop gain, -20 mV (dB)         65.4     70.6     59.5     70.0     61.1     extracted  [signoff]
first-stage gain A1 (V/V)           20.6     22.6     16.7     27.2     19.4     extracted  [signoff]
-3 dB bandwidth (kHz)               506      573      365      803      473      model      [model]
random offset, sigma (uV)           322      316      328      314      328      model      [model]
input noise at 10 kHz (nV/rtHz)     38.4     32.1     45.5     29.9     44.0     model      [model]
phase margin, follower (deg)        89.6     92.9     93.5     82.3     82.1     extracted  [signoff]
phase margin, gain 10 (deg)         69.8     70.8     69.7     66.6     65.4     extracted  [signoff]
phase margin, gain 10, balanced     74.5     74.1     76.7     70.6     74.5     model      [model]
==================================  =======  =======  =======  =======  =======  =========  =========

The model's phase margin in gain 10 at balance reads 2.7 deg above the loop bench's on transistors
at tt and 3.3 deg above it at ff_cold (71.8 and 67.2 deg at balance, extracted, run [plots]). The model's loop is the
open-loop gain measured against pair B's input with the loop closed at DC, times the divider's
feedback factor with the pole at pair B's gate; the cause of the difference has not been traced.
The model's closed-loop gain agrees with the transistor channel within 0.0022% at every corner
(``doc/model.rst``). The model holds the balanced operating point; the loss of stage-2 gain at the
low end of the range (MN8 in triode, design review R12) is in the transistor rows above.

Transfer and linearity
----------------------

.. image:: transfer_error.png
   :alt: OUT - REF - 10 Vin against the bridge input at the five corners

The error OUT - REF - 10 Vin over the bridge's +-20 mV, in 0.5 mV steps, is 0.31 mV at most at tt
and 0.63 mV at most at fs_hot, where the gain is lowest (extracted, run [plots]). Most of it is the
gain's own error. The deviation from the best straight line over +-20 mV, in 0.05 mV steps, is
0.17 to 0.32 mV, or 0.09 to 0.16% of the 200 mV full scale (model, run [model]). The same figure on
the transistor channel's 5 mV steps is 0.10 to 0.21 mV (extracted, run [model]).

=======  ==========================  ============================  ==============================
corner   line deviation, model (mV)  line deviation, channel (mV)  worst error, model (mV)
=======  ==========================  ============================  ==============================
tt       0.244                       0.167                         0.387
ss_cold  0.316                       0.207                         0.440
fs_hot   0.210                       0.137                         0.672
ff_cold  0.219                       0.148                         0.332
ff_hot   0.174                       0.104                         0.649
=======  ==========================  ============================  ==============================

The channel's column is extracted, on the transfer bench's 5 mV steps; the other two are model. All
three are run [model].

Offset and gain over mismatch
-----------------------------

.. image:: mismatch_histograms.png
   :alt: input offset and closed-loop gain over 200 mismatch samples

Over 200 fixed-seed mismatch samples at tt and 1.08 V the input offset has a sigma of 312 uV at
-40 C and 323 uV at 85 C, and the extremes are -1,380 and +780 uV (extracted, run [plots]). The
model projects a sigma of 315 and 329 uV at these conditions, so under 1e-6 ppm of parts fall
outside +-3 mV and 0.0012 ppm outside +-2 mV (model, run [model]). Every one of the 200 samples lies
within +-2 mV.

The closed-loop gain over 200 samples at tt has a mean of 9.9954 and a sigma of 0.0180 V/V, from
9.937 to 10.033 (extracted, run [plots]). Its mean +- 3 sigma lies within 9.930 to 10.076 V/V at
every corner (extracted, run [signoff]).

=======  ======================  ===========================  ==============================
corner   sigma(G), model (V/V)   outside +-1%, model (ppm)    sigma(G), 200 samples (V/V)
=======  ======================  ===========================  ==============================
tt       0.0169                  0.0076                       0.0180
ss_cold  0.0202                  1.0                          0.0222
fs_hot   0.0146                  0.11                         0.0154
ff_cold  0.0206                  4.5                          0.0226
ff_hot   0.0146                  0.0051                       0.0155
=======  ======================  ===========================  ==============================

The model's figures are run [model]; the samples' sigma is extracted, run [gain-spread].

Noise
-----

.. image:: noise_density.png
   :alt: input noise density from 0.1 Hz to 1 MHz at tt

The input-referred noise at tt, with the bridge noiseless, is 38.4 nV/rtHz at 10 kHz, 4.49 uV rms
from 0.1 to 10 Hz and 34.5 uV rms from 0.1 Hz to 1 MHz (extracted, run [plots]). The bridge's own
2.5 kohm at each input adds 9.1 nV/rtHz, and the two bands then read 4.49 and 35.7 uV rms. The
mirror load sets the largest share at 10 kHz (26.6 nV/rtHz), then the divider (17.0) and each input
pair (15.4) (schematic, run [noise-devices], on the design before MN8 was shortened). At the other
corners the noise at 10 kHz is 29.9 to 45.5 nV/rtHz (model, run [model], in the table above).

Stability
---------

.. image:: loop_gain.png
   :alt: loop gain in gain 10 and as a follower at tt and ff_cold

The loop is broken at FB, pair B's gate, with two injections. With the bridge balanced, at tt the
phase margin is 71.8 deg at 349 kHz in gain 10 and 89.6 deg at 932 kHz as a follower; at ff_cold
67.2 deg at 495 kHz and 82.3 deg at 1,412 kHz (extracted, run [plots]). Over the input range the
least gain-10 margin is 65.4 deg, at ff_hot with the bridge at -20 mV, where MN8 runs in triode
(extracted, run [signoff]); with MN8 at 1,600/8 um it was 39.4 deg there (design review R12). The compensation is RZ with CC = 4.5 pF in gain
10, and CT = 18 pF switched beside CC in test mode, so the follower holds its margin with the
tester's capacitance on TEST.

With REF fed through 50 ohm, the loop broken at FB reads negative at DC at ff_cold. The divider's
current moves REF through the source resistance, and pair B's reference gate carries REF to OUT as
positive feedback. This REF loop has a gain of 0.66 at tt and 1.04 at ff_cold with FB held
(schematic, run [ref-loop]). It acts only while FB is held. In the closed loop pair B sees TAP - REF,
which the divider fixes whatever REF's source, and the Nyquist curve of T encircles -1 once
counterclockwise, as a stable loop with one open-loop pole in the right half plane requires
(extracted, run [plots]). With REF at its source the same break reads +358 at DC and the margins
move by 0.2 deg at most.

The source resistance of REF enters the gain as (1 + R_REF / (R1 + R2)), with R1 + R2 = 195 kohm:
50 ohm raises the gain by 0.026%, and 1 kohm would raise it by 0.51% (model).

Phase margin as a follower against the capacitance on TEST (the tester's 1 Gohm beside it):

=======  =====  =====  =====  =====  =====  =========  ==============
corner   0 pF   5 pF   10 pF  15 pF  20 pF  level      run
=======  =====  =====  =====  =====  =====  =========  ==============
tt       97.5   93.6   89.6   85.7   82.0   extracted  [characterise]
ss_cold  107.2  100.5  92.9   87.1   83.2   extracted  [characterise]
fs_hot   99.6   96.6   93.5   90.4   87.5   extracted  [characterise]
ff_cold  94.1   88.3   82.3   76.8   72.0   extracted  [characterise]
ff_hot   89.6   85.8   82.1   78.5   75.1   extracted  [characterise]
=======  =====  =====  =====  =====  =====  =========  ==============

The figures are in degrees. TEST is rated for 10 pF or less, where the least margin is 82.1 deg
(ff_hot), and 20 pF still leaves 72.0 deg (ff_cold).

Start-up and recovery
---------------------

After supply ramps of 1 us and 100 us, OUT is within 0.27 mV of the mode's gain 50 us after the
ramp, with 10 mV at the bridge, in both modes at ff_cold, ss_cold and ff_hot. OUT and O1 released
from every pair of rails return within 1.2 mV in 20 us and 0.26 mV in 50 us. After the bridge is
driven to +-100 mV for 30 us, OUT returns within 2 mV in 4.6 us from VDD and in 17.5 us from VSS in
gain 10 (ff_hot; 13.6 us at ff_cold and 16.1 us at ss_cold from VSS), and within 1 us as a
follower. No run ends at a rail. Extracted, run [recovery]. The return from VSS took 22 us at
ff_hot before MN8 was shortened (run [recovery-r11]); what is left of it is the large-signal
return of stage 2 from OUT at VSS, which has not been traced further.

Common-mode and supply rejection
--------------------------------

Input-referred, in normal mode, with REF held by its own source. The common mode is applied by
lifting the bridge at its foot, and DC is read at 0.1 Hz.

=======  ============  ===============  ============  ===============  =========  ==============
corner   CMRR DC (dB)  CMRR 1 kHz (dB)  PSRR DC (dB)  PSRR 1 kHz (dB)  level      run
=======  ============  ===============  ============  ===============  =========  ==============
tt       70.0          70.0             82.0          58.2             extracted  [characterise]
ss_cold  69.8          69.8             80.2          59.0             extracted  [characterise]
fs_hot   68.2          68.2             78.2          55.8             extracted  [characterise]
ff_cold  73.2          73.2             90.3          61.3             extracted  [characterise]
ff_hot   70.6          70.6             94.6          57.7             extracted  [characterise]
=======  ============  ===============  ============  ===============  =========  ==============

Over 50 fixed-seed mismatch samples at tt the CMRR is at least 68.8 dB at DC and at 1 kHz (mean
70.2 dB, sigma 0.67 dB), and the PSRR at least 80.6 dB at DC (mean 82.2 dB) and 58.1 dB at 1 kHz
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
tt       600         530 to 690       450 to 750         1.19                   extracted  [characterise]
ss_cold  540         480 to 610       410 to 690         1.40                   extracted  [characterise]
fs_hot   540         480 to 650       420 to 630         1.22                   extracted  [characterise]
ff_cold  660         570 to 750       440 to 700         1.01                   extracted  [characterise]
ff_hot   660         580 to 770       500 to 820         1.01                   extracted  [characterise]
=======  ==========  ===============  =================  =====================  =========  ==============

The offset moves 22 to 39 uV per 100 mV of common mode about VDD/2.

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
fs_hot   -294 to 274       -343 to 328        extracted  [characterise]
ff_cold  -526 to 424       -578 to 483        extracted  [characterise]
ff_hot   -429 to 388       -468 to 408        extracted  [characterise]
=======  ================  =================  =========  ==============

Settling
--------

The bridge steps from balance to +20 mV, to -20 mV, to -10 mV and back to -20 mV with 10 ns edges,
into the 2 pF load, so that two steps end at the low end of the range (OUT = REF - 200 mV), where
MN8 runs in triode. The time runs from the start of each edge until OUT - REF stays within 0.1% of
the step about its final value.

=======  ================  ==================  ==================  ==================  =========  ==============
corner   0 to +20 mV (us)  +20 to -20 mV (us)  -20 to -10 mV (us)  -10 to -20 mV (us)  level      run
=======  ================  ==================  ==================  ==================  =========  ==============
tt       1.89              1.66                1.60                2.04                extracted  [characterise]
ss_cold  1.61              1.42                1.32                1.48                extracted  [characterise]
fs_hot   2.83              3.07                4.98                5.61                extracted  [characterise]
ff_cold  1.39              1.47                1.39                1.50                extracted  [characterise]
ff_hot   2.03              2.86                4.56                5.05                extracted  [characterise]
=======  ================  ==================  ==================  ==================  =========  ==============

The steps near the low end settle slowest hot (5.6 us at fs_hot for the 100 mV step that ends at
-200 mV), where MN8's triode lowers stage 2's gain. Before MN8 was shortened (design review R12) the
falling 400 mV step rang for up to 10.5 us at ff_hot (run [characterise-r11]). An ADC that samples
6 us or more after a full-scale step sees the 0.1% band at every corner.

Supply current
--------------

The VDD pin plus the 5 uA into IBIAS, bridge balanced and settled. The weak pull-down draws the TM
pin's current from the TM driver in test mode, outside the supply current.

=======  ===========  =========  =================  =========  ==============
corner   normal (uA)  test (uA)  TM pin, test (uA)  level      run
=======  ===========  =========  =================  =========  ==============
tt       105.17       105.16     1.22               extracted  [characterise]
ss_cold  101.98       101.98     1.11               extracted  [characterise]
fs_hot   105.11       105.10     0.82               extracted  [characterise]
ff_cold  106.10       106.09     2.26               extracted  [characterise]
ff_hot   106.72       106.67     1.30               extracted  [characterise]
=======  ===========  =========  =================  =========  ==============

The supply row reads 105.2 uA at tt (extracted, run [signoff]), 35 to 39 us after a 1 us supply ramp,
before the bias filter has settled. After power-up the supply current and OUT settle in 35 to
48 us (extracted, run [production]).

Power-down and wake
-------------------

With EN driven low through 1 kohm, the bridge on and 5 uA pushed into IBIAS, the VDD pin current is
the mean of 150 to 200 us of a transient after a 1 us supply ramp (``benches/powerdown.sp``). After
EN rises in 10 ns through 1 kohm with +20 mV at the bridge, the wake is the time until OUT stays
within 0.2 mV of its final value (``benches/wake.sp``). NB clamped to VSS by EN's decode holds the
tails and sinks off; OUT rests near REF through the divider, pulled below it by the sinks' leakage
through MN8 when hot.

=======  =================  ===================  ===============  ==========  =========  =========
corner   VDD, EN low (nA)   OUT - REF, off (mV)  NB, off (mV)     wake (us)   level      run
=======  =================  ===================  ===============  ==========  =========  =========
tt       36.3               -14.3                12.3             32.9        extracted  [signoff]
ss_cold  1.8                -0.2                 11.8             32.0        extracted  [signoff]
fs_hot   240.7              -173.8               13.8             37.8        extracted  [signoff]
ff_cold  59.9               -1.3                 8.8              28.6        extracted  [signoff]
ff_hot   478.1              -198.1               12.2             33.4        extracted  [signoff]
=======  =================  ===================  ===============  ==========  =========  =========

The bounds are 1 uA and 50 us at every corner (project rows ``pd_current`` and ``wake_us``); the
plan's goal of 100 nA at tt is met. Most of the wake is NB rising from its clamp through the bias
filter's 50 kohm into the gates of the tails and sinks. The EN pin draws 1.2 uA from its driver
while high (its pull-down) and nothing while low. With the hold on O1 left out (the planted fault
``o1_hold_missing``), MP5's gate floats in power-down and the VDD current reads 2.5 to 5.3 uA (run
[signoff], faults item).

Half-circuit stage 2 against a conventional stage 2
---------------------------------------------------

The same channel with a conventional stage 2 (MP5 at the load's current density and a sink sized by
the mirror ratio, with no MN8) reads a systematic offset of 95 to 175 uV. The half-circuit stage 2
reads 5.1 to 9.3 uV, a reduction of 92.8% at ff_cold to 96.4% at fs_hot (schematic, run
[technique], ``doc/technique.rst``). Before MN8 was shortened (design review R12) it read 1.3 to
15.0 uV, 86.4% to 98.7%: the shorter MN8 costs the typical corner 7 uV and gains the worst corner
6 uV.

=======  =================  =================  =============
corner   half-circuit (uV)  conventional (uV)  reduction (%)
=======  =================  =================  =============
tt       9.3                -136.1             93.2
ss_cold  8.7                -175.3             95.0
fs_hot   5.1                -141.4             96.4
ff_cold  6.9                -95.5              92.8
ff_hot   -7.6               -110.7             93.1
=======  =================  =================  =============

Production test
---------------

Each part is tested once at 1.2 V and 27 C, with the surroundings of the benches and TM driven
through 1 kohm with 10 ns edges. The limits hold every part that passes within the specification's
offset and gain over the whole range of supply and temperature. ``doc/production_test.rst`` gives
the guard bands and the tester's assumed accuracy (run [production]).

==============  ====  ========  ===============  ===========  ==================
step            TM    bridge    read             wait (us)    limits
==============  ====  ========  ===============  ===========  ==================
power up        0     balanced  IDD              150          94.2 to 199.0 uA
test mode       VDD   balanced  TEST - REF, IDD  20           +-2745 uV
normal mode     0     balanced  none             20
first point     0     +20 mV    OUT - REF        50           gain 9.9311 to
second point    0     -20 mV    OUT - REF        50           10.0503 V/V
==============  ====  ========  ===============  ===========  ==================

The gain is (OUT(+20 mV) - OUT(-20 mV)) / 40 mV. The benches' longest waits are 48.0 us after
power-up, 2.91 us after TM rises and 16.2 us at a bridge point (extracted, run [production]), and
CI holds the wait after TM rises to 20 us at every corner (project row ``production_settle``). With
a 1 ms integration for each of the five reads the test takes 5.3 ms a part.

Runs
----

The runs of this step simulate all four leaves from Magic's extraction; the runs marked "before
R12" simulate the design with MN8 at 1,600/8 um and without EN, with only the core extracted.

=====================  =========================================================================  ==========
key                    run                                                                        level
=====================  =========================================================================  ==========
[signoff]              ``signoff run`` on ``signoff/yelta.toml`` (every row but noise) and on      extracted
                       ``signoff/core.toml``, ``bias.toml``, ``divider.toml``, ``testmode.toml``
                       and ``macro.toml``, on commit 768b24b; ``bash .ci/run`` on a clean clone
                       of commit 1b3134d gave the same figures
[noise]                the noise row of ``bash .ci/run`` on a clean clone of commit 1b3134d        extracted
[macro]                ``make layout lef && signoff run signoff/macro.toml -j 2`` on commit        extracted
                       e93315d: the macro's size, area, row, wiring and power grid
                       (``pdn_unconnected`` 0)
[model]                ``make model JOBS=6`` on the tree of commit ee654b6 (``doc/model.rst``);    model
                       its channel figures are extracted
[plots]                ``make plots JOBS=6`` on the tree of commit ee654b6                         extracted
[characterise]         ``make characterise`` on the tree of commit ee654b6                         extracted
                       (``doc/characterisation.rst``)
[recovery]             ``make recovery JOBS=3`` on commit fbfcd0a                                  extracted
[gain-spread]          ``make gain-spread JOBS=6`` on the tree of commit ee654b6                   extracted
[technique]            ``make technique JOBS=3`` on commit 768b24b (``doc/technique.rst``)         schematic
[production]           ``make production-test`` (100 fixed-seed samples at the test condition      extracted
                       and at each extreme) on the tree of commit 82848ca
                       (``doc/production_test.rst``)
[characterise-r11]     ``make characterise`` on commit ab8a24f, before R12                         extracted
[recovery-r11]         ``make recovery JOBS=2`` on commit 2bc475e, before R12                      extracted
[ref-loop]             ``make ref-loop JOBS=2`` on commit 0882a6b, before R12                      schematic
[noise-devices]        ``make noise-devices`` on commit 2695ce3, before R12                        schematic
=====================  =========================================================================  ==========
