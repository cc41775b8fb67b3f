# Yelta

Yelta is a gain-10 instrumentation amplifier for a resistive pressure-sensor bridge, in IHP SG13G2
with sg13_lv devices only. It runs from 1.08 to 1.32 V over -40 to 85 C and holds its offset
without trim or chopping. The input stage is a differential difference amplifier (DDA): pair A
takes the bridge, pair B takes the feedback tap against REF, and both share one PMOS mirror. The
second stage is a half-circuit of the input stage, so its devices copy the stack, current density
and drain voltages of the O1 side and the channel-length residue that would offset a conventional
two-stage amplifier cancels. The technique follows "Systematic Offset Voltage Reduction Methods
Using Half-Circuit of Input Stage in the Two-Stage CMOS Operational Amplifiers and Comparators"
(IEICE Trans. Fundamentals, 2024, Sections 3.1 and 3.2). A static pin, TM, turns the amplifier into
a unity follower and routes it to TEST, so a tester reads the input offset directly.

A static enable, EN, powers the amplifier down: NB is clamped to VSS, the PMOS gates are held at
VDD, and a pair of minimum-length switches opens the drain of every tail and sink unit, so the IP
draws only leakage and gate current from VDD and REF, and OUT rests near REF through the divider.

Yelta is delivered as one drawn hard macro, `yelta` (345.1 by 281.2 um, 0.0970 mm2), with its LEF
abstract. Each of its four leaves is drawn by its own script in `layout/` and signed off alone:
the core (`yelta_core`: the DDA and stage 2), the bias with the EN decode, the gain divider and the
test-mode block. `layout/yelta.py` places and wires them, and every bench of the channel simulates
the four leaves from Magic's extraction, with the parallel fingers of each device merged into one
multi-finger device (`make merged`, `layout/merge_fingers.py`).

A chopped variant, `yelta_chop`, chops the DDA at CLK/64 with the same stage 2, bias, divider and
test-mode blocks, `yelta`'s pins plus CLK in and PHASE out, and a sequencer designed as logic; it
works at typical on the schematic (its section below), and is not drawn.

The datasheet is `doc/datasheet.rst`, with every figure marked model, schematic or extracted and
the run that made it; the tester's sequence and limits are in `doc/production_test.rst`.

## Block diagram

```
 bridge  INP ──┐          ┌──────────── yelta_core ───────────────┐
 2.5 k   INN ──┤ pair A ──┤ PMOS mirror    half-circuit stage 2    ├── OUT ─┬─ 2 pF (ADC)
 REF ──────────┤ pair B ──┤ D1 (diode), O1 ─> 8 x (MP5, MN8, MN7)  │        ├─ R2 = 9.033 Ru ─┐ TAP
        FB ────┘          │ tails MTA, MTB   RZ + CC, CT by TM     │        │                 └─ R1 = Ru ─ REF
                          │ holds on D1, O1 to VDD while ENI = 0   │        └─ TG_X ─ TEST
                          │ switch pairs on each tail, sink unit   │
                          └───────────────────────────────────────┘
 yelta_bias: IBIAS ─> NB (tails and sinks); EN ─> ENI, and NB clamped to VSS while EN = 0
 yelta_testmode: FB = TAP at TM = 0 (TG_N), FB = OUT at TM = 1 (TG_T); TEST = OUT at TM = 1 (TG_X)
```

`.subckt yelta VDD VSS INP INN REF IBIAS TM EN OUT TEST`

| pin | level | role |
|---|---|---|
| VDD, VSS | 1.08 to 1.32 V, 0 | supply; two rings around the macro, pins on TopMetal1 along their left and right sides |
| INP, INN | VDD/2 +- 10 mV | bridge outputs, 2.5 kohm source each |
| REF | VDD/2 | output reference, divider foot and the gates of pair B's reference side and MN8 |
| IBIAS | about 0.3 V | 5 uA pushed into an NMOS diode |
| TM | 0 or VDD, static | 0 gain 10, VDD unity follower with OUT on TEST; pulled down inside |
| EN | 0 or VDD, static | VDD runs the amplifier, 0 powers it down; pulled down inside, so an open pin is off |
| OUT | REF +- 200 mV | drives 2 pF and the on-chip divider |
| TEST | REF + offset | follower output in test mode, off in normal mode; load 1 Gohm or more, 10 pF or less |

| mode | EN | TM | what runs |
|---|---|---|---|
| normal | VDD | 0 | gain 10 from the bridge to OUT about REF |
| test | VDD | VDD | unity follower, OUT on TEST: TEST - REF is the input offset |
| power-down | 0 or open | either | NB clamped to VSS, D1 and O1 held at VDD, every tail and sink unit cut by its switch pair; what remains is leakage and gate current. OUT rests at REF through the divider, 0.3 mV below it at tt and 14.8 mV at ff_hot; IBIAS's 5 uA may keep flowing into its diode |

EN's pull-down (four 0.3/10 um NMOS in series) draws 1.2 uA from the EN driver while EN is high
and nothing while it is low.

The input offset is defined by OUT - REF = 10 (V(INP) - V(INN) + Vos). In test mode with the
bridge balanced, TEST - REF = Vos.

## Results

From `bash .ci/run` on a clean clone of commit d042287 (2026-12-26, an empty HOME, 4.6 minutes on 8
cores, 22.6 CPU minutes of user and system time): `signoff run` on `signoff/yelta.toml` and on the
five drawn configurations, all ending SIGNOFF PASS, with `signoff/pending` empty then. The same
check on a clean clone of commit 9b5c772 (11.3 minutes on 8 cores, 47.3 CPU minutes), which adds the
chopped variant's configuration, again ended SIGNOFF PASS on `signoff/yelta.toml` and the five drawn
configurations, and SIGNOFF OPEN on `signoff/chop.toml`, whose one miss, the residual offset, stands
on the pending list with the variant's other corners (its section below). The commits after
d042287 changed documents, device comments, the pages' generators, make targets and the supply
bench's print of REF's current only; the same check on a clean clone of commit 624cd29 (5.1 minutes,
27.5 CPU minutes) wrote the same `spec/values.csv` for every configuration. Every bench of `signoff/yelta.toml` simulates all four leaves (core, bias, divider,
test mode) from Magic's extraction with the parallel fingers of each device merged (`make merged`):
signoff takes it as the project's own extraction, checks that it matches the schematic and that it
holds Magic's wiring capacitance, and the corner rows agree with Magic's own netlist (a device a
finger) as `doc/netlist.rst` shows. The schematic column is `signoff sim signoff/yelta.toml offset
transfer loop --corner tt,ss_cold,fs_hot,ff_cold,ff_hot --schematic` on commit d042287. Worst is the
worst value over the five locked corners (tt; ss_cold, fs_hot at 1.08 V; ff_cold, ff_hot at
1.32 V), over the loop bench's three points (the bridge at -20 mV, balanced and +20 mV) and, where
a row asks, over 200 fixed-seed mismatch samples.

| row | limit | worst | unit | where | level | schematic | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| systematic input offset | at most 50 | 9.5 | uV | tt | extracted | 9.3 | met |
| offset yield, +-3 mV, 1.08 V | at least 0.95 | 1 | share | 200 samples at -40 and 85 C | extracted |  | met |
| closed-loop gain | 9.9 to 10.1 | 9.975 | V/V | fs_hot | extracted | 9.976 | met |
| closed-loop gain, mean +- 3 sigma of 200 samples (project row gain_spread) | 9.9 to 10.1 | 9.923 to 10.080 | V/V | ff_cold | extracted |  | met |
| phase margin, follower, TEST loaded, over the input range | at least 50 | 82.5 | deg | ff_hot | extracted | 83.2 | met |
| phase margin, gain 10, over the input range | at least 55 | 65.0 | deg | ff_hot, -20 mV | extracted | 65.5 | met |
| test-mode agreement ratio | at most 1 | 0.22 | ratio | 800 samples, tt, 85 C, 1.32 V worst | extracted |  | met |
| input noise at 10 kHz | at most 50 | 38.4 | nV/rtHz | tt | extracted |  | met |
| supply current | at most 200 | 105.2 | uA | tt | extracted |  | met |
| open-loop gain, over the input range | at least 60 | 67.9 | dB | ss_cold | extracted | 67.9 | met |
| transfer error, -20 to +20 mV (function_tt) | at most 2 | 0.33 | mV | tt | extracted | 0.32 | met |
| settled error after power-up and steps (function) | at most 2 | 0.60 | mV | fs_hot | extracted |  | met |
| model against transistors, closed-loop gain (model_gain) | at most 0.2 | 0.0022 | % | ff_hot | model, extracted |  | met |
| wait for the offset read at TEST after TM rises (project row production_settle) | at most 20 | 2.92 | us | fs_hot | extracted |  | met |
| VDD and REF current in power-down (project row pd_current) | at most 1000 | 291 | nA | ff_hot | extracted |  | met |
| the same at tt (goal, printed only) | at most 100 | 19.6 | nA | tt | extracted |  | met |
| wake from EN rising to OUT within 0.2 mV (project row wake_us) | at most 50 | 37.8 | us | fs_hot | extracted |  | met |
| bandwidth at ss, 85 C (stretch) | at least 300 | 379 | kHz | ss_cold at 85 C | extracted | 373 | met |
| offset yield, +-2 mV (stretch) | at least 0.95 | 1 | share | 200 samples at -40 and 85 C | extracted |  | met |

The offset at each corner is 9.5, 8.7, 5.3, 7.1 and 7.1 uV extracted (9.5, 8.7, 5.2, 7.0 and 7.3 uV
before the power-down cuts, the same command on commit d5af568 with Magic's own netlists). MN8 still
runs in triode at OUT = REF - 200 mV when hot (`vds_mn8_low_mv`), where stage 2 loses gain: the
open-loop gain there is 59.5 dB at fs_hot and 61.1 dB at ff_hot, under the plan's target of 66 dB
at every corner; the locked row holds it at ss_cold only (67.9 dB), and the function rows hold the
transfer at every corner (design review R12).

Power-down, from the same run, with EN low, the bridge at +20 mV and 5 uA into IBIAS:

| corner | VDD (nA) | REF (nA) | pd_current (nA) | OUT - REF (mV) | wake (us) |
| --- | --- | --- | --- | --- | --- |
| tt | 18.2 | 1.4 | 19.6 | -0.3 | 32.8 |
| ss_cold | 1.7 | 0.04 | 1.7 | 0.0 | 31.9 |
| fs_hot | 43.9 | 42.5 | 86.4 | -9.3 | 37.8 |
| ff_cold | 58.1 | -0.2 | 58.1 | 0.0 | 28.4 |
| ff_hot | 208.8 | 82.4 | 291.3 | -14.8 | 33.4 |

In normal mode, with the bridge balanced, REF draws nothing from the chip's reference buffer: the
divider pushes 0.3 to 1.6 nA into it at the five corners (`iref_ua` of the supply bench, the run on
624cd29), so the supply row's VDD and IBIAS are all that the IP draws. Away from balance REF carries
the divider's current (OUT - REF)/(R1 + R2) both ways, about 1.0 uA at OUT - REF = +-200 mV with
R1 + R2 = 195 kohm, so the reference buffer must both sink and source it. `pd_current` is the VDD
pin's current plus what the REF pin draws from the chip's reference buffer; current that the IP
pushes into REF (ff_cold's -0.2 nA) came from VDD and counts there already.
Before the cuts the same bench read 478 + 1117 nA at ff_hot and 36 + 73 nA at tt, and OUT sat
198 mV under REF at ff_hot (design review R17). What remains at ff_hot is gate current and the
decode's leakage: the weak pull-downs of EN and TM (four 0.3/10 um NMOS each with their gates at
VDD) and their inverters, about 80 nA in each of the bias and test-mode blocks, and the DDA's
switches (schematic, by block, `doc/failures.rst`). The wake is mostly NB rising from its clamp
through the bias filter. The planted fault `o1_hold_missing` (the PMOS that holds O1 left out,
schematic and layout) reads 2.5 to 4.0 uA and fails `pd_current` at every corner.

### The drawn macro

Five configurations of kind analog, each ending SIGNOFF PASS (`signoff run signoff/NAME.toml` in
the CI run above, on commit d042287): DRC clean on the kit's KLayout deck, LVS matched (Magic and
netgen), the wiring's capacitance extracted, and one row on the block alone at tt, ss_cold and
ff_hot. These configurations simulate Magic's own extraction, a device a finger.

| configuration | cell | size (um) | area (um2) | wiring (fF) | its row | figures (tt, ss_cold, ff_hot) |
| --- | --- | --- | --- | --- | --- | --- |
| `core.toml` | `yelta_core` | 245.1 x 256.8 | 62,939 | 5,055 | systematic offset as a unity follower, at most 50 uV | 9.2, 8.5, 3.6 uV |
| `bias.toml` | `yelta_bias` | 65.8 x 53.4 | 3,518 | 157 | NB at 5 uA, 200 to 400 mV | 299.9, 350.7, 250.0 mV |
| `divider.toml` | `yelta_divider` | 41.5 x 189.6 | 7,869 | 750 (with wire resistance) | R2/R1 within 0.1% of 9.03258 | 0.011, 0.011, 0.012% |
| `testmode.toml` | `yelta_testmode` | 22.7 x 26.5 | 601 | 47 | TG_X on-resistance at 1 Gohm, at most 1 kohm | 234, 569, 167 ohm |
| `macro.toml` | `yelta` | 345.1 x 281.2 | 97,035 | 6,490 | closed-loop gain, 9.9 to 10.1 V/V; power grid nets left unconnected, at most 0 | 9.996, 10.004, 9.984; 0 |

`macro.toml` lists `yelta` alone, so its extraction holds the wiring between the leaves, and judges
its LEF abstract (`build/lef/yelta.lef`, written from the GDS by Magic through `layout/lef.tcl`: the
macro's size, its ten pins, everything else under obstructions) and the area limit of 0.12 mm2
(97,035 um2). The rings' Metal5 and TopMetal1 added about 150 fF to the wiring (5,551 fF on commit
768b24b); the gain figures did not move. The shorter column of commit e93315d took 11 fF off the
wiring (6,501 fF for the macro of commit 4c5ab0a, the same command on its layout, which failed DRC
only: see `doc/failures.rst`) and moved the gain by less than 0.00001 V/V. The planted layout fault
`quad_drains_swapped` (pair A's drain straps swapped) is caught by the core's LVS. The project's own
measures of the kit's rules LU.b and the wide-line spacing (`layout/rules.py`, `make rules` in the
CI run above) find no violation on the whole macro. The core's wiring grew from 4,264 to 5,055 fF,
from CT standing over the sink array and from the switch pairs' tracks.

The abstract's pins, each with the DIRECTION and USE that `layout/lef.tcl` gives its port before
Magic writes the LEF (shapes as in the LEF of the macro's run above):

| pins | DIRECTION | USE | shapes |
| --- | --- | --- | --- |
| VDD | INOUT | POWER | two TopMetal1 straps, 2 by 268.8 um, at x 4.1 and 339.0 um (the inner ring's sides) |
| VSS | INOUT | GROUND | two TopMetal1 straps, 2 by 276.8 um, at the macro's left and right edges (the outer ring's sides) |
| INP, INN, TM, EN | INPUT | SIGNAL | Metal3 trunks, 0.5 um wide, ending at the top edge |
| REF, IBIAS | INPUT | ANALOG | as above; REF sets OUT's level and is the divider's foot, IBIAS takes a current into a diode |
| OUT, TEST | OUTPUT | ANALOG | as above |

Nothing of the macro is on TopMetal2 and its TopMetal1 obstruction covers the MIM capacitors' top
plates only (x 20.5 to 299.9 um), so every horizontal TopMetal2 stripe of a chip's grid that
crosses the macro lands on the four straps. The bench `pdn` of `macro.toml` (`flow/macro_pdn.py`
running `flow/macro_pdn.tcl` in the kit's OpenROAD, `make pdn` alone) shows it: it places the
abstract alone in a floorplan, draws the platform's core grid (TopMetal1 and TopMetal2 ring and
stripes at 75.6 um, Metal1 rails) and a macro grid from TopMetal2 and TopMetal1 down to the power
pins' layers, runs `pdngen` and `check_power_grid` on VDD and VSS, and prints the shapes and pins
left unconnected. Row `pdn_unconnected`, at most 0: 0 (same run). The abstract before this change
(VDD and VSS as two short Metal4 bars in the lower left corner, the rings under obstructions) stops
the same script with PDN-0232 and PDN-0233 and gives no figure (`python3 flow/macro_pdn.py --lef`
on the LEF that `make lef` writes on commit d5af568); the kit's own SRAM macro
RM_IHPSG13_1P_64x64_c2_bm_bist (`--power 'VDD!' --ground 'VSS!'`) has every VDD and VSS shape
connected and counts 1, its VDDARRAY! pin, which the script ties to no net (both with the script of
commit 981de49).

The area is 97,035 um2 against the limit of 120,000 and the goal of 100,000 (the run above; 112,120
um2, 345.1 by 324.9 um, on commit 4c5ab0a). The core, 245.1 by 256.8 um since its CT capacitors
stand over the sink array (`make layout` on commit e93315d), now sets the height: the column beside
it holds the divider against the channel with the test-mode block at its left, halfway up it, 1.6 um
apart, and the bias above both, so the column is the bias leaf's width (65.8 um) and 248.1 um tall.
The test-mode block's Metal4 wires to the trunks cross the divider, which draws no Metal4, between
the divider's own at its top and bottom edges. The macro's height is the core's 256.8 um, the
divider's pin stubs 2 um below it and NB's crossing 2 um above, the two rings with their gaps (8 um
at each end) and the signal pins' 4 um at the top edge; its width is the column, the channel of 16
trunks, the core with its spines, and the rings. `layout/yelta.py` reads every leaf's size and pins
from its GDS, so a larger core moves the column, the channel and the rings with it.

![yelta macro layout](doc/yelta_layout.png)

The leaves stand in a column left of the core: the divider (ten 2.4/180 um units and the trim in one
row, R1 at the centre, a dummy at each end) with the test-mode block beside it (each transmission
gate between the Metal3 spines of the two nets it joins), and above them the bias (the diode drawn
as the tails' unit, the filter resistor folded in seven segments, the MIM filter cap, the EN decode
and clamp). Between the column and the core, a Metal3 trunk a net carries each net between blocks;
Metal4 joins the leaves' pins and the core's spines to the trunks, and NB, whose core spine is on
the right, crosses above the core. VDD and VSS run as two 2 um rings (Metal4 across, Metal3 up)
under a Metal5 ring each, joined to it by Via4 arrays every 20 um along the bars; each ring's sides
carry a TopMetal1 strap, its pins, joined to the Metal5 ring by two TopVia1 cuts at each end. The
eight signal pins end on Metal3 at the top edge.

![yelta_core layout](doc/core_layout.png)

In the core, the input quad sits in two common-centroid rows with end dummies and a p-tap ring; the
tails and MN7 are rows of series-stacked units (A1 B1 over B2 A2 for the tails), each unit with its
power-down switch pair (two 10/0.13 um fingers in one diffusion) on its outer side; MP3 and MP4 sit
cross-coupled in the middle of one n-well, MP5's units on both sides, with the two power-down holds
in a row above them; MN8 is two rows of 600/3 um; CC, RZ and the CT switches are beside the arrays,
and CT's four MIM units stand two by two over the sink array, which uses no metal above Metal3. The
core is 245.1 by 256.8 um (62,939 um2), within the plan's 250 by 250 um in width only; it was
245.2 by 390.5 um before MN8 was shortened and 246.2 by 318.0 um with CT in a row below the arrays
(`doc/failures.rst`).

### Beyond the locked rows

- The merged netlists against Magic's own: `doc/netlist.rst` (`make netlist-check` on commit
  55ac70e), the channel's corner benches on both at the five locked corners, mismatch off.
  The largest differences are 0.19 uV of systematic offset (ff_hot), 7e-6 V/V of gain, 0.43 deg of
  phase margin (follower, ff_cold), 0.0004 dB of open-loop gain, 0.05 nA in power-down, 0.15 us of
  wake and 0.18 us of the production settle (tt).
- Gain spread: `doc/gain_spread.rst` (sensitivity of the gain to each device, and 200 samples at
  each corner, from runs before this step). `make gain-spread` on commit 6894246, every leaf
  extracted and merged: abs(mean - 10) + 3 sigma 0.065, 0.074, 0.077, 0.080 and 0.069 V/V at tt,
  ss_cold, fs_hot, ff_cold and ff_hot, every sample within 1%. On Magic's own netlists (commit
  9b03b7a, the same design) it read 0.057 to 0.074 V/V, and before the power-down cuts 0.076 V/V
  at most. The sigma reads about 11% higher on the merged netlists at every corner (0.0197 against
  0.0176 V/V at tt): the kit draws its width and length mismatch once per device instance, in
  absolute terms, so a merged device of N fingers carries one length draw where Magic's netlist
  carries N, while its threshold and mobility mismatch scale with the whole area as before.
- Light decks of the sampled rows: `doc/light_decks.rst` (`make light-decks JOBS=2` on commit
  6894246). On the same 20 fixed-seed samples the light decks read the offset within 0.003 uV, the
  test-mode agreement ratio within 0.0006 and the gain within 2e-6 V/V of the full benches, and
  every 0/1 count alike; on the five corners without mismatch the offset within 0.005 uV.
- Crossings of the ranges that no locked corner names: `doc/crossings.rst` (`make crossings` on
  commit 6894246): 81 judgements, one missed. The open-loop gain at the bridge's -20 mV end reads
  58.98 dB at ff_hot_low (ff, 1.08 V, 85 C), where MN8 runs in triode; the page holds every row at
  every crossing, while the specification states the open-loop gain at slow and cold only (67.9 dB
  there). The transfer error at that crossing is 0.92 mV (limit 2 mV). It stays a listed miss of
  the page; design review R12 records it.
- The half-circuit stage 2 against a conventional one on the same bench: `doc/technique.rst`, a
  reduction of the systematic offset of 92.8% (ff_cold) to 96.4%, on the schematic (`make
  technique` on commit 086dd4e, both stages with the power-down cut; 92.8 to 96.4% before it).
- The REF loop alone, with FB held by 1 GH and 1 F, on the schematic (`make ref-loop JOBS=2` on
  commit 0882a6b): 0.45 at fs_hot, 0.61 at ff_hot, 0.66 at tt, 0.74 at ss_cold and 1.04 at ff_cold
  in gain 10, the follower within 0.002 of it. All of it passes MB2. Stage 2's REF gates (MN8 and
  the CT switches) alone make a loop of 0.014 at ff_cold and under 0.002 elsewhere. The loop reaches
  1 at a REF source resistance of 48 ohm at ff_cold and 110 ohm at fs_hot. It acts only while FB is
  held. Not rerun since; the power-down cuts add no REF gate.
- Start-up and recovery in both modes, every leaf extracted, at ff_cold, ss_cold and ff_hot (`make
  recovery JOBS=3` on commit fbfcd0a, before the power-down cuts; not rerun), with 10 mV at the
  bridge. After supply ramps of 1 us and 100 us the error against the mode's gain is 0.27 mV at
  most 50 us after the ramp (ff_hot, gain 10), and OUT and O1 released from every pair of rails
  return within 1.2 mV in 20 us and 0.26 mV in 50 us. After the bridge is driven to +-100 mV for
  30 us, OUT returns within 2 mV in 4.6 us from VDD and 17.5 us from VSS in gain 10 (ff_hot), and
  within 1 us in the follower. No run ends at a rail or away from the mode's gain.
- The datasheet's benches outside CI (rejection, common-mode range, swing, settling with two steps
  that end at -200 mV, the follower against the capacitance on TEST, supply current in each mode):
  `doc/characterisation.rst`, from `make characterise` on commit 736559e. The slowest step is the
  100 mV step that ends at -200 mV: 6.44 us at fs_hot to 0.1%, and 7.19 us on Magic's netlist
  (`signoff sim benches/datasheet.toml settling` at the five corners with
  `-D netlists=build/extracted`, commit 50d3848); hot, it takes longer than the full-scale step
  (3.21 us at fs_hot).
- The production test: `doc/production_test.rst`, the tester's sequence from power-up (supply
  current, the offset read at TEST in test mode, the gain at two bridge points in normal mode, then
  the power-down screen: VDD and REF current with EN open and with EN low, and the wake), its
  waits from `benches/production.sp` and `benches/production_powerdown.sp` at every corner, and
  limits guard-banded from 100 fixed-seed mismatch samples at the test condition and at the range's
  extremes, from `make production-test` (runs on commit 55ac70e, the page written on d75c5bb). The
  power-down screen's limit is 583 nA for VDD + REF with EN open and with EN low, twice the largest
  corner (291.4 nA at ff_hot); a part at tt reads 19.7 nA, and the planted fault `o1_hold_missing`,
  run by the same bench on a copy of the tree, reads 3,070 nA and fails both reads. After the wake
  the tester allots 50 us and reads OUT - REF within 0.4 mV of its reading before power-down. CI
  holds the wait before the offset read to the project row `production_settle`.
- Design review and what closes each finding: `doc/design_review.rst`; design failures:
  `doc/failures.rst`.

### Plots

From `make plots JOBS=2` on commit cd2824e (every leaf extracted, fingers merged). Each plot's
caption names its run and level, and `benches/plots.py` prints the figures below.

- `doc/transfer_error.png`: OUT - REF - 10 Vin over -20 to +20 mV in 0.5 mV steps at the five
  corners; 0.33 mV at tt, 0.65 mV at fs_hot, the worst.
- `doc/loop_gain.png`: T in gain 10 and follower with the bridge balanced, at tt (72.0 and 90.2 deg
  of phase margin at 352 and 937 kHz) and ff_cold (67.5 and 82.8 deg at 500 and 1,426 kHz), as the
  loop bench reads them with REF through the bench's 50 ohm (solid), and again with REF at its
  source (dotted). The least margins over the input range are at its -20 mV end (the loop bench,
  table above). At ff_cold the solid curves are negative at DC in both modes (-11,428 in gain 10),
  and their phase rises from -180 to -90 deg by 1 kHz. The loop broken at FB has a pole in the right
  half plane there, and the cause is a second path from OUT that the break leaves closed. The
  divider's current flows into REF and moves it through the 50 ohm, and pair B's reference gate
  (MB2) carries REF to O1 and OUT with the open-loop gain, as positive feedback. With FB held this
  REF loop has a gain L of 0.65 at tt and 1.03 at ff_cold in both modes (T0/T - 1 of the plot's run,
  printed as -0.65 and -1.03, the sign of a return ratio in positive feedback). T = T0/(1 - L), so
  an L above 1 turns the sign of T at DC. With REF at its source the same break reads T0 = +358 at
  ff_cold, and the margins move by 0.2 deg at most, because L has fallen to about 0.1 by 10 kHz,
  far below the crossover. The closed loop holds no such pole. Pair B then sees TAP - REF =
  (OUT - REF) R1/(R1 + R2), whatever the source resistance of REF, and 1 + T turns by +180 deg from
  0.1 Hz to 1 GHz, so the Nyquist curve of T encircles -1 once counterclockwise, as a stable loop
  with one open-loop pole in the right half plane requires (design review R11).
- `doc/noise_density.png`: the input noise density 0.1 Hz to 1 MHz at tt, bridge noiseless as in
  the noise row: 4.49 uV rms from 0.1 to 10 Hz and 34.5 uV rms from 0.1 Hz to 1 MHz (38.4
  nV/rtHz at 10 kHz). The integrals of the sweeps at 40 and 160 points a decade agree within
  0.004%. With the bridge's four 5 kohm arms noisy the two bands read 4.49 and 35.7 uV rms; the
  bridge adds 9.1 nV/rtHz at 10 kHz, the thermal noise of 2.5 kohm at each input.
- `doc/mismatch_histograms.png`: 200 fixed-seed mismatch samples. Input offset at tt, 1.08 V (the
  offset yield rows' conditions): sigma 323 uV at -40 C and 338 uV at 85 C, extremes -832 and
  +1,101 uV. Closed-loop gain at tt: mean 9.9944, sigma 0.0197 V/V, 9.930 to 10.047.

## Measurement code

`model/rawfile.py` reads ngspice raw files (`write FILE vectors`, binary or, after `set
filetype=ascii`, ASCII; real or complex; one plot or several in a file): `read(path)` gives a list of
plots, each with `.name` (ngspice's Plotname), `.axis` (the first vector's name) and `.vectors`
(name to numpy array, complex for an AC plot's vectors, the frequency axis real), and
`read_plot(path, plotname=None)` the one plot wanted. Every failure raises `RawFileError` with the
file's name: a missing or empty file, a header without Plotname, Flags, No. Variables, No. Points
or Variables, a flag other than real or complex, a count that is no number, a cut binary block or
ASCII value, and a vector or plot that is not there.

spicelib 1.6.4's `RawRead` decodes the values of both formats. It reads a binary plot lazily: only
the traces named in `traces_to_read`, and the axis with them; without that argument the binary
plot's axis is never read and `get_axis()` raises "This RAW file does not have an axis", while an
ASCII plot is read whole at once. The reader passes `traces_to_read="*"`. Two gaps remain in
spicelib, so `rawfile.py` first walks every header and the extent of its data itself: a file cut
inside a header returns fewer plots (none for a one-plot file) without an error, and an ASCII file
cut inside its last value returns that value short (`5.000000000000000e-01` cut to
`5.0000000000000` reads as 5). A cut binary block it refuses on its own ("Not enough data in the
binary section"). Every cut of a two-plot file in both formats, byte by byte, raises
`RawFileError` (`tests/test_measure.py`), except the cut at the first plot's end, which leaves a
whole file of one plot.

`model/measure.py` holds the measures: `fit_line` (gain, intercept and the input-referred offset
`vos` of OUT - REF = G (Vin + Vos)), `worst_error` against an ideal gain, `worst` of named values
(largest or smallest; a tie keeps the first name), `loop_margin` (crossover and phase margin of a
complex loop gain, by a cubic through the points around the crossing in log frequency; a loop gain
negative at DC is unwrapped from -180 deg, so a pole in the right half plane reads its margin and a
loop gain of the wrong sign reads a negative one),
`bandwidth` (-3 dB against the first point), `settling_time` to a band, and `noise_integral` (rms
of a density over a band, each step a power law, exact for a flat or a 1/f density). Each raises
`MeasureError` on input it cannot measure: empty, NaN, an unsorted axis, no crossing, a band outside
the sweep. `tests/test_measure.py` checks both modules against raw files written in ngspice's
format by `tests/cases/raw_files.py` and by ngspice itself from `tests/cases/sweep.sp`.

## Error model

`model/yelta_model.py` holds the model's equations: the closed-loop gain G = (gmA/gmB) (1 + R2/R1)
/ (1 + (1 + R2/R1)/Aol), its response in frequency with the feedback pole at pair B's gate, the
offset as the DDA's current into O1 over gmA, the random offset and sigma(G) from the kit's
mismatch over each device's area, the input noise, and the bridge sweep solved through the pairs'
tanh and stage 2's measured curve. `model/blocks.py` is the command bench `model` of
`signoff/yelta.toml`: at the corner it is given it runs the block benches (the DDA, the loop, stage
2, the pairs, the divider, the test-mode switch and the core's noise), builds the model from their
figures and runs the channel's own bridge sweep, then prints `gain_agreement_pct`, which the row
model_gain holds to 0.2% at every corner. Each block bench runs inside the channel's surroundings,
on the extracted core where signoff gives it. `make model` adds the offset yield at the row's
conditions beside 200 mismatch samples and writes `doc/model.rst` through `model/table.py`.

## The chopped variant, `yelta_chop`

`yelta_chop` chops the DDA at CLK/64 to take out its offset and its flicker noise, and keeps the
same half-circuit stage 2, bias, divider and test-mode blocks as `yelta`, with `yelta`'s pins plus a
clock in and the chopper's phase out. CH_A swaps INP and INN at pair A's gates and CH_B swaps FB and
REF at pair B's gates; CH_N swaps the pairs' drain lines between D1 and O1, and CH_P swaps the
mirror's drains MP3 and MP4 between D1 and O1, the mirror's gates staying on D1, so the input quad's
and the load's mismatch both turn sign with the phase while stage 2 sees the same sign in both
(`ip/yelta_dda_chop.spice`). Each chopper has its own driver beside it
(`ip/yelta_chop_drivers.spice`), which breaks before it makes on CH_A and CH_B, so INP never meets
INN nor FB REF, and makes before it breaks on CH_N and CH_P, so the tails always have a path. The
phase comes from `yelta_sequencer`, logic designed in SystemVerilog and taken through the kit's
OpenROAD flow (next section); in every transient run its routed gate netlist acts through ngspice's
d_cosim. The variant is a schematic at this step: it is not drawn, and its rows run at tt (the
drivers' at ss_cold, where they are slowest); the other corners are on the pending list.

```
           CH_A (bbm)                     CH_N (mbb)                        CH_P (mbb)
 INP ──┐  ┌─────────┐              L1, L2 ┌─────────┐ D1, O1          P3, P4 ┌─────────┐
 INN ──┴──┤    X    ├── pair A ──┬────────┤    X    ├────────┬───────────────┤    X    ├── MP3, MP4: mirror,
          └─────────┘            │        └─────────┘        │               └─────────┘   gates on D1
 FB  ──┐  ┌─────────┐            │                           │
 REF ──┴──┤    X    ├── pair B ──┘                           └─ O1 ─> half-circuit stage 2 ──┬── OUT
          └─────────┘                                              (yelta's)                 ├── divider, TAP ─> FB
           CH_B (bbm)        tails, cuts and holds as in yelta_dda                           └── TG_X ── TEST
 CLK ──> yelta_sequencer: CLK AND ENI ─> 2-flop reset synchroniser ─> 6-bit counter ─> PH ─┬─> the four drivers
 EN ───> yelta_bias ─> ENI ─────────┘                                                      └─> PHASE
 bbm: break before make; mbb: make before break; X: the chopper's two switch sets, swapped with PH
```

`.subckt yelta_chop VDD VSS INP INN REF IBIAS TM EN CLK OUT TEST PHASE`

| pin | level | role |
|---|---|---|
| VDD, VSS, INP, INN, REF, IBIAS, TM, OUT, TEST | as in `yelta` | as in `yelta` |
| EN | 0 or VDD, static | as in `yelta`; while low it also holds the sequencer in reset with PH at 0 and gates CLK off, so a running clock reaches no flop in power-down |
| CLK | 0/VDD square wave, 1 MHz (0.25 to 2 MHz) | the converter's clock; the chopper runs at CLK/64, 15.6 kHz at 1 MHz |
| PHASE | 0/VDD | the chopper's phase: the converter averages OUT over whole periods of it, from one rising edge to the next |

OUT carries a square-wave ripple at CLK/64 (the first stage's offset, chopped) and a short kick at
each edge of the phase; a converter that averages whole chop periods removes both. With CLK stopped
the phase freezes, the offset returns to the unchopped figure and PHASE stops, which the converter
can see.

### Results at typical

From `signoff run signoff/chop.toml` on commit 8fefaaa, the same figures as on commit e39bc96 and
in `bash .ci/run` on a clean clone of commit 9b5c772, with the switch drops, REF's share of the
supply and the sequencer's own supply added since (every row at tt, 1.2 V, 27 C, on the
schematic; the drivers' rows at ss_cold, 1.08 V, -40 C, where they are slowest), with the sequencer's
logic and flow benches of the same run. The chop rows are the project's own, not locked; `yelta`'s
locked rows are untouched by this variant. Each row names its method.

| row | method | limit or goal | at tt | unit | status |
| --- | --- | --- | --- | --- | --- |
| settled error of OUT against 10 Vin, bridge at +20 and -20 mV (function) | channel transient at CLK 1 MHz from power-up, sequencer through d_cosim, OUT averaged over whole chop periods marked by PHASE | at most 2 | 0.43 | mV | met |
| closed-loop gain at CLK 1 MHz (gain_1mhz) | the same run, between the two levels | 9.9 to 10.1 | 10.012 | V/V | met |
| closed-loop gain at CLK 0.25 and 2 MHz (gain) | the same bench at each clock | 9.9 to 10.1 | 9.998, 10.032 | V/V | met |
| ripple at OUT, peak-to-peak within a chop period (printed) | the same run, no mismatch; mostly the kick of each phase edge | none | 22.2 | mV | printed |
| residual input offset, mean +- 3 sigma of 100 samples (residual) | DC runs with the phase held at each level, the mean of the two phases' offsets (design review R16) | goal 25 (stretch 10) | 29.4 | uV | not met, on `signoff/pending` |
| stage 2's share of it: mean, sigma (printed) | -(O1 - D1)/A1 at the null in the same runs | none | 24.0, 6.7 | uV | printed |
| the rest, mostly MP5's gate current on O1: mean (printed) | the residual less stage 2's share | none | -15.1 | uV | printed |
| the first stage's own offset, which chopping removes: sigma (printed) | half the phases' difference | none | 289 | uV | printed |
| CH_B's charge into the tap, 2 f_chop dq R, at CLK 1 and 2 MHz (printed) | the drivers bench's charge an edge | none | 0.10, 0.19 | uV | printed |
| the DC method against the chopper running (dc_check) | the residual's deck and one transient, bridge balanced, no mismatch, CLK 1 MHz | at most 2.5 | 0.90 | uV | met |
| 0.1 to 10 Hz input noise at CLK 1 MHz (noise_1mhz) | estimate of design review R14 from .noise with the phase held: the first stage at f_chop and its odd harmonics, the rest integrated, 6.6 times rms | goal 1 | 0.86 | uVpp | met |
| the same at CLK 0.25 and 2 MHz (printed) | the same | none | 1.02, 0.83 | uVpp | printed |
| phase margin, gain 10, each phase frozen, bridge at -20, 0 and +20 mV (pm_gain10) | AC loop break with the phase held | at least 55 | 69.1 | deg | met |
| phase margin, follower, TEST loaded, the same points (pm_follower) | the same | at least 50 | 86.9 | deg | met |
| supply current with CLK running at 1 MHz (supply_current) | the channel transient, VDD plus the 5 uA into IBIAS, and REF where the IP draws from it (1 nA) | at most 200 | 105.1 | uA | met |
| the same with the sequencer's cells at CLK 2 MHz added (goal supply_with_sequencer_ua) | the supply row plus the cross-check's cells copy less its d_cosim copy (row seq_supply, 0.64 uA) | at most 200 | 105.8 | uA | met |
| VDD + REF current in power-down with CLK running at 1 MHz (pd_current) | power-down transient, the sequencer's cells in SPICE beside the d_cosim run | at most 1000 (goal 100 at tt) | 29.1 | nA | met |
| CH_N, CH_P switch drop in the input stack, either phase, at tt and fs_hot (drop_chn, drop_chp) | DC runs with the phase held, at the null | at most 5 | 2.63, 2.66 (2.50, 2.53 at fs_hot) | mV | met |
| CH_A, CH_B break before make, least margin (break_cha, break_chb) | the drivers bench, one chop period, ss_cold | at least 0 | 0.649, 0.558 | ns | met |
| CH_A, CH_B dead time, share of the period at CLK 2 MHz (dead_cha, dead_chb) | the same | at most 1 | 0.0067, 0.0050 | % | met |
| CH_N, CH_P make before break, least margin (make_chn, make_chp) | the same | at least 0 | 0.533, 0.536 | ns | met |
| CH_N, CH_P overlap, share of the period at CLK 2 MHz (overlap_chn, overlap_chp) | the same, 2.05 ns an edge | at most 0.15 | 0.0128, 0.0128 | % | met |
| d_cosim against the cells in SPICE: OUT averaged over PH's first half period, PH's edges (crosscheck_out, crosscheck_edge) | two copies of the channel on one clock at CLK 2 MHz | at most 20 uV, 5 ns | under 0.1 (the print's resolution), 0.46 | uV, ns | met |
| sequencer: logic failures in 2554 judged cycles, unknowns in 561,886 reset samples, reset misses in 70 EN rises | `benches/sequencer.py` (next section) | 0, 0, 0 | 0, 0, 0 | count | met |
| sequencer flow: setup slack slow, hold slack fast, violations | `flow/sequencer_flow.py`, 5% derate at CLK 2 MHz | at least 0 | 448.45 ns, 0.076 ns, 0 | | met |

The sequencer's cells draw 0.64 uA while the clock runs at 2 MHz (the cross-check, against the
d_cosim copy, which draws none; added to the supply row by the goal above) and 5.2 nA in
power-down with the clock running (in the pd_current row). The rows at the other four corners are on the pending list
(`chop-corners`): in trial decks the DC check reads +5.0 uV at ff_hot (commit b35596c), and without
mismatch the residual is 8.5, 4.4, 7.0 and -7.4 uV at ss_cold, fs_hot, ff_cold and ff_hot
(the chop_residual deck on commit 06a956a). The residual's mean is `yelta_dda`'s own systematic
offset set by stage 2, which is not chopped: its fix lies in stage 2, which `yelta` shares
(`doc/failures.rst`, "The chopped variant's residual offset"). `make chop-seeds` runs the channel
transient over eight mismatch seeds beside the DC method on the same seeds (`doc/chop_seeds.rst`).

`make chop` runs `signoff/chop.toml` (it is also the last step of `make test`), `make sim-chop-NAME`
one of its benches at `CORNER`, and `make chop-seeds` the seeds page.

## The chopped variant's sequencer

`yelta_chop` chops its DDA at CLK/64; `rtl/yelta_sequencer.sv` makes the phase. CLK passes a plain
AND with EN, so a running clock reaches no flop in power-down; EN low resets every flop at once, and
its release reaches the six-bit counter through two synchroniser flops, so the counter leaves reset
on a whole clock edge. PH, the counter's top bit, toggles every 32 CLK edges and is 0 (phase 1) in
reset; PHASE carries it to the pin. PH first rises on the 34th rising CLK edge after EN rises (the
33rd where EN rises while CLK is high and the synchroniser takes the gated edge). The RTL's comments
give the reasons for the gate and the reset.

The kit's stock OpenROAD flow (`flow/config.mk`, `flow/yelta_sequencer.sdc`, the block's own
Metal4/Metal5 ring in `flow/pdn.tcl`) takes it from the RTL to a routed block of 26 cells, 573 um2 of
cells on a die of 48.5 by 48.5 um: eight sg13g2_dfrbpq_1, ten gates of the counter, the clock
gate, a tie cell for the synchroniser's input, a clock tree of three buffers, an input buffer on EN
and an output buffer on each of PH and PHASE.
`flow/sequencer_flow.py` runs it out of tree under `build/sequencer/flow` up to the routed result
and times that at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, one at a time,
with the wiring extracted and a 5% derate, at CLK 2 MHz. From `make sequencer-flow` on commit
42f9500: worst setup slack 448.45 ns (slow) and 449.18 ns (fast), worst hold slack 0.249 ns (slow)
and 0.076 ns (fast), no routing, antenna, slew, capacitance or fanout violation, no warning of
OpenSTA's check_setup.

Its routed netlist is the gate netlist that every transient run of `yelta_chop` simulates, committed
as `ip/yelta_sequencer.v` so that no run needs the flow: `make sequencer` compiles it over the kit's
cell Verilog for ngspice's d_cosim (`build/sequencer/yelta_sequencer.vvp`), which
`ip/yelta_sequencer.spice` bridges at its pins, and `flow/netlist_to_spice.py` writes it as the
kit's standard cells in SPICE, `ip/yelta_sequencer_cells.spice`. The routed netlist rather than the
synthesised one: it is what the layout holds, clock tree and port buffers included, so the SPICE
cross-check simulates the cells as drawn. The flow script compares both committed files with what it
makes now (`netlist_diff_lines`, `cells_spice_diff_lines`, 0 and 0 in the run above), and
`python3 flow/sequencer_flow.py --update` rewrites them.

`benches/sequencer.py` (`make sequencer-test`) runs two Icarus benches on the RTL and on the gate
netlist: `benches/sequencer_tb.sv` against its reference model, PH and PHASE judged twice in each of
1277 CLK cycles at 0.25, 1 and 2 MHz with EN's edges and the clock stopped high and low, and
`benches/sequencer_reset_tb.sv`, three instances from power-up with EN rising and falling at 32
phases of CLK, 50 ps pulses of EN, and the clock stopped at either level, failing on any x or z from
1 ns on. From the run on commit 42f9500: 0 logic failures in 2554 judged cycles, 0 unknowns in
561,886 samples, 70 of 70 EN rises with PH's first edge on the 33rd or 34th CLK edge. The planted
fault `sequencer_sync_bypassed` (the counter released by EN without the synchroniser) reads 149
logic failures and 35 misses on the RTL.

`benches/chop_sequencer.sp` runs both routes side by side at tt, 77 CLK cycles at 1 MHz, with EN
rising, falling while PH is high and rising again: each route makes the same three PH edges and
three PHASE edges, each pair at most 0.45 ns apart (`signoff sim` of the bench
at tt on commit 42f9500, in a configuration listing both subcircuits and the kit's cell SPICE as
`signoff/chop.toml` is to). With both routes in one run it takes about 3 s a CLK cycle (3.7 and 4.1
minutes in two runs of it), the cells in SPICE with the options of design review R16.

## Commands

```
make sim               # every bench of the channel at tt, each printing its figures
make test              # the CI check: the layouts, the merged netlists and the LEF, the pytest cases, the rule
                       # scripts on the macro, the sequencer's d_cosim model, the pending list, then signoff run on
                       # signoff/core.toml, bias.toml, divider.toml, testmode.toml, macro.toml, yelta.toml and chop.toml
make layout            # build/gds/: each leaf from layout/core.py, bias.py, divider.py and testmode.py,
                       # then the macro from layout/yelta.py
make merged            # build/merged/: each leaf's extraction by Magic with every device's parallel fingers
                       # merged (layout/merge_fingers.py), the netlists that signoff/yelta.toml simulates
make lef               # build/lef/yelta.lef, the macro's abstract, by Magic from its GDS (layout/lef.tcl)
make pdn               # the abstract placed alone under the kit's OpenROAD power grid (flow/macro_pdn.py)
make plot              # doc/core_layout.png and doc/yelta_layout.png from the layouts
make rules             # LU.b and the wide-line spacing measured on the macro
make light-decks       # each sampled row's light deck beside its full bench on 20 samples; writes doc/light_decks.rst
make netlist-check     # the corner benches on the merged netlists and on Magic's own; writes doc/netlist.rst
make gain-spread       # 200 mismatch samples of the transfer bench at every locked corner: mean, sigma, share within 1%
make gain-sensitivity  # the gain's sensitivity to each device times the kit's sigma for its area
make gain-groups       # 100 samples with one group of devices mismatched at a time
make crossings         # each block's shortest bench at the crossings; writes doc/crossings.rst
make technique         # the half-circuit stage 2 against a conventional one; writes doc/technique.rst
make noise-devices     # the input noise by block and device group, on the schematic
make model             # the error model at every locked corner and its yield projections; writes doc/model.rst
make plots             # doc/*.png: transfer error, loop gain, noise density, mismatch histograms
make plot-loop-gain    # one of them alone (plot-transfer-error, plot-noise-density, plot-mismatch-histograms)
make ref-loop          # the minor loop through REF's source and the divider, FB held, on the schematic
make recovery          # start-up from supply ramps and from the rails, overload recovery, extracted
make characterise      # the datasheet's benches at every locked corner; writes doc/characterisation.rst
make production-test   # the production bench and the limits' mismatch runs; writes doc/production_test.rst
make production-powerdown  # the power-down screen's bench at every locked corner (part of production-test)
make production-fault  # the same bench on a copy of the tree with o1_hold_missing applied (part of production-test)
make chop              # signoff run on signoff/chop.toml, the chopped variant's rows at tt
make sim-chop-channel  # one bench of signoff/chop.toml at CORNER (also residual, dc_check, noise, gain, loop,
                       # powerdown, crosscheck, drivers, phases; CHOP_SAMPLES=N mismatch samples)
make sequencer         # build/sequencer/yelta_sequencer.vvp: the chopped variant's sequencer, its committed gate
                       # netlist over the kit's cell Verilog, for ngspice's d_cosim
make sequencer-test    # the sequencer's RTL and gate netlist against the bench's model, and the reset test
make sequencer-flow    # the sequencer through the kit's stock OpenROAD flow: slack at slow and fast, violations,
                       # cells, and the committed netlist and cell SPICE against what the flow makes now
make chop-seeds        # the chopped channel's transient over 8 mismatch seeds at tt beside the DC method; writes doc/chop_seeds.rst
```

`make sim CORNER=ff_hot` runs the benches at another locked corner, and `JOBS=N` sets the cores of
the longer targets (default 4). `.ci/run` installs make and git where they are missing and the
Python packages of `tests/requirements.txt`, then calls `make test`. For the run above the whole of
it took 4.6 minutes on 8 cores and 22.6 CPU minutes (user and system, `time bash .ci/run`); on the
same machine the same check on a clean clone of commit d5af568, before the merged netlists and the
light decks, took 17.4 minutes and 123.0 CPU minutes. With `signoff/chop.toml` added, the check on
a clean clone of commit 9b5c772 took 11.3 minutes on 8 cores and 47.3 CPU minutes, of which the
chopped variant's configuration took about 7 minutes, most of it its cross-check with the cells in
SPICE; a 2-core machine needs about 25 minutes.
Most of the saving is the merged netlists: ngspice spends most of a short DC run setting up the
devices, and the merged core has 38 MOS devices where Magic's has 362.

## Tools

- `signoff`, the project's sign-off command (`signoff help`). Only a last line of SIGNOFF PASS is
  signed off; SIGNOFF OPEN means every miss is on the pending list.
- ngspice 45, Magic (also for the LEF), netgen, KLayout and the kit's OpenROAD (the macro's power
  grid bench), and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).
- Python 3 with the packages in `tests/requirements.txt` (klayout, pytest, spicelib, numpy, scipy,
  matplotlib) for the layout scripts, the table scripts and the tests; `make layout` runs the layout
  scripts under `$PYTHON_EXE` where it is set.
- Icarus Verilog (iverilog, vvp), Yosys and the kit's stock OpenROAD flow (ORFS at `$FLOW_HOME`,
  default `/opt/orfs/flow`) for the chopped variant's sequencer.
- GNU make.

## Tree

| folder | contents |
|---|---|
| `ip/` | one subcircuit a file: `yelta_bias`, `yelta_dda`, `yelta_stage2`, `yelta_divider`, `yelta_testmode`, then `core.spice` (`yelta_core`) and `yelta.spice` (`yelta`); the chopped variant's `yelta_dda_chop` (the DDA with its four choppers), `yelta_chop_drivers` (`yelta_chop_driver` and `yelta_chop_driver_late`), `core_chop.spice` (`yelta_core_chop`), `yelta_chop_channel` (the four blocks without the sequencer, PH an input) and `yelta_chop.spice` (`yelta_chop`: the channel and the sequencer); the sequencer's `yelta_sequencer.spice` (its gate netlist through d_cosim) and the generated `yelta_sequencer.v` (the routed gate netlist) and `yelta_sequencer_cells.spice` (the same as the kit's cells) |
| `rtl/` | `yelta_sequencer.sv`, the chopped variant's sequencer |
| `layout/` | `draw.py`, the drawing primitives the scripts share; `core.py`, `bias.py`, `divider.py` and `testmode.py`, which draw the four leaves; `yelta.py`, which assembles the macro from their GDS; `lef.tcl`, Magic's script for the LEF; `merge_fingers.py`, which merges the parallel fingers of Magic's extraction; `plot.py`, which draws the pictures; `rules.py`, the project's own measure of the kit's rules LU.b and the wide-line spacing |
| `flow/` | `macro_pdn.tcl`, the OpenROAD script that places the abstract alone under a core and a macro power grid, and `macro_pdn.py`, which runs it and counts what is left unconnected (the bench `pdn` of `signoff/macro.toml`); the sequencer's flow: `config.mk`, `yelta_sequencer.sdc`, `pdn.tcl`, `make_tracks.tcl` and `fastroute.tcl` for ORFS, `sequencer_flow.py`, which runs it and `sequencer_sta.tcl`, and `netlist_to_spice.py`, which writes a gate netlist as the kit's cells in SPICE |
| `benches/` | ngspice decks of the channel: offset, transfer, loop, testmode, noise, supply, channel, production, powerdown, wake, production_powerdown; the light decks of the sampled rows: offset_chord (bench `offset`, the full sweep being `offset_sweep`), testmode_chord (bench `testmode`, the full one `testmode_sweep`) and transfer_ends (row gain_spread); of the leaves: core_offset, bias_level, divider_ratio, testmode_switch; of the studies: technique (with `conventional_stage2.spice`), noise_devices, ref_loop, startup, rails, overload; of the datasheet: rejection, common_mode, swing, settling, test_load, powerup; `plots/`, the decks that write the plots' raw files; `studies.toml`, `crossings.toml`, `plots.toml`, `recovery.toml` and `datasheet.toml`, configurations outside CI; `figures.py`, the shared reader of run logs; the gain-sensitivity command bench, `plots.py` and the table scripts of the make targets, among them `light_decks.py` and `netlist_table.py`; the sequencer's Icarus benches `sequencer_tb.sv` and `sequencer_reset_tb.sv`, run by `sequencer.py`, and its cross-check deck `chop_sequencer.sp`; the chopped variant's decks `chop_channel`, `chop_residual`, `chop_dc_check` (with its command `chop_dc_check.py`), `chop_noise` (with its post `chop_noise.py`), `chop_loop`, `chop_powerdown`, `chop_crosscheck`, `chop_drivers` (with its post `chop_injection.py`) and `chop_phases`, and the seeds page's `chop_seeds_pairing.py` and `chop_seeds_table.py` |
| `signoff/` | `yelta.toml` (the channel), `core.toml`, `bias.toml`, `divider.toml` and `testmode.toml` (the drawn leaves), `macro.toml` (the whole macro with its LEF), `chop.toml` (the chopped variant and its sequencer), the locked `yelta.limits.toml` and the pending list |
| `model/` | `yelta_model.py`, the error and noise model; `blocks.py`, its block benches (the command bench `model`); `table.py`, the page of `make model`; `rawfile.py`, the reader of ngspice raw files; `measure.py`, the measures of sweeps, loops, steps and noise |
| `tests/` | pytest cases of the rule script, the table scripts, the reader, the measures, the model, the plot script, the production limits and the sequencer's netlist scripts, their own inputs written by `tests/cases/`; `faults/`, planted faults applied by signoff to a copy |
| `doc/` | `datasheet.rst`, `production_test.rst`, `design_review.rst`, `failures.rst`, `gain_spread.rst`; the generated `model.rst`, `characterisation.rst`, `crossings.rst`, `technique.rst`, `light_decks.rst`, `netlist.rst` and `chop_seeds.rst`; `core_layout.png`, `yelta_layout.png` and the plots of `make plots` |
