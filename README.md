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

The core (`yelta_core`: the DDA and stage 2) is drawn by `layout/core.py` from the kit's PCells,
DRC-clean and LVS-matched, and every bench of the channel simulates its extraction. The bias, the
divider and the test-mode block are simulated on their schematics.

The datasheet is `doc/datasheet.rst`, with every figure marked model, schematic or extracted and
the run that made it; the tester's sequence and limits are in `doc/production_test.rst`.

## Block diagram

```
 bridge  INP ──┐          ┌──────────── yelta_core ───────────────┐
 2.5 k   INN ──┤ pair A ──┤ PMOS mirror    half-circuit stage 2    ├── OUT ─┬─ 2 pF (ADC)
 REF ──────────┤ pair B ──┤ D1 (diode), O1 ─> 8 x (MP5, MN8, MN7)  │        ├─ R2 = 9.033 Ru ─┐ TAP
        FB ────┘          │ tails MTA, MTB   RZ + CC, CT by TM     │        │                 └─ R1 = Ru ─ REF
                          └───────────────────────────────────────┘        └─ TG_X ─ TEST
 yelta_bias: IBIAS ─> NB (tails and sinks)
 yelta_testmode: FB = TAP at TM = 0 (TG_N), FB = OUT at TM = 1 (TG_T); TEST = OUT at TM = 1 (TG_X)
```

| pin | level | role |
|---|---|---|
| VDD, VSS | 1.08 to 1.32 V, 0 | supply |
| INP, INN | VDD/2 +- 10 mV | bridge outputs, 2.5 kohm source each |
| REF | VDD/2 | output reference, divider foot and the gates of pair B's reference side and MN8 |
| IBIAS | about 0.4 V | 5 uA pushed into an NMOS diode |
| TM | 0 or VDD, static | 0 gain 10, VDD unity follower with OUT on TEST; pulled down inside |
| OUT | REF +- 200 mV | drives 2 pF and the on-chip divider |
| TEST | REF + offset | follower output in test mode, off in normal mode; load 1 Gohm or more, 10 pF or less |

The input offset is defined by OUT - REF = 10 (V(INP) - V(INN) + Vos). In test mode with the
bridge balanced, TEST - REF = Vos.

## Results

From `bash .ci/run` on a clean clone of commit 3bdd797 (2026-12-25, empty HOME, 22 minutes on 8
cores): `signoff run signoff/yelta.toml`, its `spec/table.md` and `spec/values.csv`, ending SIGNOFF
PASS with every row met, and `signoff run signoff/core.toml`, ending SIGNOFF PASS. The level is
extracted where the benches simulate the core from Magic's extraction (the other blocks stay
schematic). The schematic column is `signoff sim signoff/yelta.toml offset transfer loop --corner
tt,ss_cold,fs_hot,ff_cold,ff_hot --schematic` on commit 2695ce3, whose extracted figures were the
same. Worst is the worst value over the five locked corners (tt; ss_cold, fs_hot at 1.08 V;
ff_cold, ff_hot at 1.32 V) and, where a row asks, over 200 fixed-seed mismatch samples.

| row | limit | worst | unit | where | level | run | schematic | status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| systematic input offset | at most 50 | 14.4 | uV | ff_hot | extracted | CI on 3bdd797 | 15.0 | met |
| offset yield, +-3 mV, 1.08 V | at least 0.95 | 1 | share | 200 samples at -40 and 85 C | extracted | CI on 3bdd797 |  | met |
| closed-loop gain | 9.9 to 10.1 | 9.974 | V/V | fs_hot | extracted | CI on 3bdd797 | 9.974 | met |
| closed-loop gain, mean +- 3 sigma of 200 samples (project row gain_spread) | 9.9 to 10.1 | 10.074 | V/V | ff_cold | extracted | CI on 3bdd797 |  | met |
| phase margin, follower, TEST loaded | at least 50 | 80.6 | deg | ff_cold | extracted | CI on 3bdd797 | 82.0 (ff_hot) | met |
| phase margin, gain 10 | at least 55 | 64.9 | deg | ff_cold | extracted | CI on 3bdd797 | 66.3 | met |
| test-mode agreement ratio | at most 1 | 0.21 | ratio | 800 samples, tt, 85 C, 1.32 V worst | extracted | CI on 3bdd797 |  | met |
| input noise at 10 kHz | at most 50 | 38.4 | nV/rtHz | tt | extracted | CI on 3bdd797 |  | met |
| supply current | at most 200 | 106.0 | uA | tt | extracted | CI on 3bdd797 |  | met |
| open-loop gain | at least 60 | 70.0 | dB | ss_cold | extracted | CI on 3bdd797 | 70.0 | met |
| transfer error, -20 to +20 mV (function_tt) | at most 2 | 0.42 | mV | tt | extracted | CI on 3bdd797 | 0.42 | met |
| settled error after power-up and steps (function) | at most 2 | 0.43 | mV | ff_hot | extracted | CI on 3bdd797 |  | met |
| model against transistors, closed-loop gain (model_gain) | at most 0.2 | 0.0011 | % | ff_cold | model, extracted | CI on 3bdd797 |  | met |
| wait for the offset read at TEST after TM rises (project row production_settle) | at most 20 | 3.02 | us | fs_hot | extracted | CI on 3bdd797 |  | met |
| bandwidth at ss, 85 C (stretch) | at least 300 | 393 | kHz | ss_cold at 85 C | extracted | CI on 3bdd797 | 387 | met |
| offset yield, +-2 mV (stretch) | at least 0.95 | 1 | share | 200 samples at -40 and 85 C | extracted | CI on 3bdd797 |  | met |

signoff's table labels every row "met on the schematic", since three of the four leaf cells are
schematics; its note names those three, and each run's `cells.spice` holds `yelta_core, extracted
by Magic`. The extraction costs the phase margins 1.0 to 2.3 deg and moves the offsets by under
1 uV at every corner. The offset at each corner is 1.7, 6.7, 7.3, 1.5 and 14.4 uV extracted (1.9,
6.7, 7.5, 1.3 and 15.0 uV schematic).

### The drawn core

`signoff run signoff/core.toml` on the same clean clone (commit 3bdd797) ends SIGNOFF PASS: DRC with
no error on the kit's KLayout deck, LVS matched (Magic and netgen), capacitance extracted (5,987 fF
of wiring), and the core alone as a unity follower (`benches/core_offset.sp`) within 50 uV of
systematic offset: 2.0 uV at tt, 6.8 uV at ss_cold and 11.0 uV at ff_hot. The core is 245.2 by 390.5
um (`yelta_core.area_um2` = 95,770). The planted layout fault (pair A's drain straps swapped) is
caught by LVS. The project's own measures of the kit's rules LU.b and the wide-line spacing
(`layout/rules.py`) find no violation on it.

![yelta_core layout](doc/core_layout.png)

The input quad sits in two common-centroid rows with end dummies and a p-tap ring; the tails and
MN7 are rows of series-stacked units (A1 B1 over B2 A2 for the tails); MP3 and MP4 sit
cross-coupled in the middle of one n-well, MP5's units on both sides; CC, RZ and the CT switches
are beside the arrays and CT is a row of four MIM units below them.

### Beyond the locked rows

- Gain spread: `doc/gain_spread.rst` (sensitivity of the gain to each device, and 200 samples at
  each corner).
- Crossings of the ranges that no locked corner names: `doc/crossings.rst`, every row met, on the
  extracted core.
- The half-circuit stage 2 against a conventional one on the same bench: `doc/technique.rst`, a
  reduction of the systematic offset of 86.4% (ff_hot) to 98.7%, on the schematic.
- The REF loop alone, with FB held by 1 GH and 1 F, on the schematic (`make ref-loop JOBS=2` on
  commit 0882a6b): 0.45 at fs_hot, 0.61 at ff_hot, 0.66 at tt, 0.74 at ss_cold and 1.04 at ff_cold
  in gain 10, the follower within 0.002 of it. All of it passes MB2. Stage 2's REF gates (MN8 and
  the CT switches) alone make a loop of 0.014 at ff_cold and under 0.002 elsewhere. The loop reaches
  1 at a REF source resistance of 48 ohm at ff_cold and 110 ohm at fs_hot. It acts only while FB is
  held.
- Start-up and recovery in both modes on the extracted core at ff_cold, ss_cold and ff_hot (`make
  recovery JOBS=2` on commit 2bc475e), with 10 mV at the bridge. After supply ramps of 1 us and
  100 us the error against the mode's gain is 0.55 mV at most 50 us after the ramp (ff_hot, gain
  10), and OUT and O1 released from every pair of rails return within 2.8 mV in 20 us and 0.31 mV
  in 50 us. After the bridge is driven to +-100 mV for 30 us, OUT returns within 2 mV in 4.3 us from
  VDD and 22 us from VSS in gain 10 (ff_hot), and within 1 us in the follower. No run ends at a
  rail or away from the mode's gain. The slow cases are those that start with OUT at VSS.
- The datasheet's benches outside CI (rejection, common-mode range, swing, settling, the follower
  against the capacitance on TEST, supply current in each mode): `doc/characterisation.rst`, from
  `make characterise` on the extracted core.
- The production test: `doc/production_test.rst`, the tester's sequence from power-up (supply
  current, the offset read at TEST in test mode, the gain at two bridge points in normal mode), its
  waits from `benches/production.sp` at every corner, and limits guard-banded from 100 fixed-seed
  mismatch samples at the test condition and at the range's extremes, from `make production-test`.
  CI holds the wait before the offset read to the project row `production_settle`.
- Design review and what closes each finding: `doc/design_review.rst`; design failures:
  `doc/failures.rst`.

### Plots

From `make plots` on commit 753bfba (`JOBS=2`), except `doc/loop_gain.png`, which `make
plot-loop-gain JOBS=2` drew again on commit 242ea4a. Every plot is on the extracted core with the
bias, divider and test mode on their schematics. Each plot's caption names its run and level, and
`benches/plots.py` prints the figures below.

- `doc/transfer_error.png`: OUT - REF - 10 Vin over -20 to +20 mV in 0.5 mV steps at the five
  corners; worst 0.42 mV at tt, 0.75 mV at fs_hot.
- `doc/loop_gain.png`: T in gain 10 and follower at tt (69.9 and 88.4 deg of phase margin at 346
  and 931 kHz) and ff_cold (64.9 and 80.7 deg at 490 and 1,405 kHz), as the loop bench reads them
  with REF through the bench's 50 ohm (solid), and again with REF at its source (dotted). At ff_cold
  the solid curves are negative at DC in both modes (-8,707 in gain 10), and their phase rises from
  -180 to -90 deg by 1 kHz. The loop broken at FB has a pole in the right half plane there, and
  the cause is a second path from OUT that the break leaves closed. The divider's current flows into
  REF and moves it through the 50 ohm, and pair B's reference gate (MB2) carries REF to O1 and OUT
  with the open-loop gain, as positive feedback. With FB held this REF loop has a gain L of 0.66 at
  tt and 1.04 at ff_cold in both modes (T0/T - 1 of the plot's run, printed as -0.66 and -1.04, the
  sign of a return ratio in positive feedback). T = T0/(1 - L), so an L above 1 turns the sign of T
  at DC. With REF at its source the same break reads T0 = +361 at ff_cold, and the margins move by
  0.2 deg at most, because L has fallen to about 0.1 by 10 kHz, far below the crossover.
  The closed loop holds no such pole. Pair B then sees TAP - REF = (OUT - REF) R1/(R1 + R2),
  whatever the source resistance of REF, and 1 + T turns by +180 deg from 0.1 Hz to 1 GHz, so the
  Nyquist curve of T encircles -1 once counterclockwise, as a stable loop with one open-loop pole in
  the right half plane requires. The schematic reads the same (`signoff sim benches/plots.toml
  loop_gain --corner tt,ff_cold --schematic` and `benches/plots.py` on commit 2bc475e): -9,230 at
  DC at ff_cold, a REF loop of 1.04, and 66.3 and 82.4 deg of margin.
- `doc/noise_density.png`: the input noise density 0.1 Hz to 1 MHz at tt, bridge noiseless as in
  the noise row: 4.49 uV rms from 0.1 to 10 Hz and 34.5 uV rms from 0.1 Hz to 1 MHz (38.4
  nV/rtHz at 10 kHz). The integrals of the sweeps at 40 and 160 points a decade agree within
  0.004%; ngspice's own integral of the wide band reads 35.0 uV at 40 points a decade and 34.6 at
  160, and converges more slowly. With the bridge's four 5 kohm arms noisy the two bands read
  4.49 and 35.7 uV rms; the bridge adds 9.1 nV/rtHz at 10 kHz, the thermal noise of 2.5 kohm at
  each input.
- `doc/mismatch_histograms.png`: 200 fixed-seed mismatch samples. Input offset at tt, 1.08 V (the
  offset yield rows' conditions): sigma 311 uV at -40 C and 325 uV at 85 C, extremes -1,059 and
  +871 uV. Closed-loop gain at tt: mean 9.9937, sigma 0.0180 V/V, 9.937 to 10.042.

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

## Commands

```
make sim               # every bench of the channel at tt, each printing its figures
make test              # the CI check: the core's layout, the pytest cases, the rule scripts on the
                       # core, the pending list, then signoff run on signoff/core.toml and signoff/yelta.toml
make layout            # build/gds/yelta_core.gds from layout/core.py
make plot              # doc/core_layout.png from the layout
make rules             # LU.b and the wide-line spacing measured on the core
make gain-spread       # 200 mismatch samples of the transfer bench at every locked corner: mean, sigma, share within 1%
make gain-sensitivity  # the gain's sensitivity to each device times the kit's sigma for its area
make gain-groups       # 100 samples with one group of devices mismatched at a time
make crossings         # each block's shortest bench at the crossings; writes doc/crossings.rst
make technique         # the half-circuit stage 2 against a conventional one; writes doc/technique.rst
make noise-devices     # the input noise by device group, on the schematic
make model             # the error model at every locked corner and its yield projections; writes doc/model.rst
make plots             # doc/*.png: transfer error, loop gain, noise density, mismatch histograms
make plot-loop-gain    # one of them alone (plot-transfer-error, plot-noise-density, plot-mismatch-histograms)
make ref-loop          # the minor loop through REF's source and the divider, FB held, on the schematic
make recovery          # start-up from supply ramps and from the rails, overload recovery, extracted core
make characterise      # the datasheet's benches at every locked corner; writes doc/characterisation.rst
make production-test   # the production bench and the limits' mismatch runs; writes doc/production_test.rst
```

`make sim CORNER=ff_hot` runs the benches at another locked corner, and `JOBS=N` sets the cores of
the longer targets (default 4). `.ci/run` installs make and git where they are missing and the
Python packages of `tests/requirements.txt`, then calls `make test`. The whole of it took 22
minutes on 8 cores for the run above.

## Tools

- `signoff`, the project's sign-off command (`signoff help`). Only a last line of SIGNOFF PASS is
  signed off; SIGNOFF OPEN means every miss is on the pending list.
- ngspice 45, Magic, netgen and KLayout, and the IHP SG13G2 kit under `$PDK_ROOT` (default
  `/opt/pdk`).
- Python 3 with the packages in `tests/requirements.txt` (klayout, pytest, spicelib, numpy, scipy, matplotlib) for the layout scripts,
  the table scripts and the tests; `make layout` runs `layout/core.py` under `$PYTHON_EXE` where it
  is set.
- GNU make.

## Tree

| folder | contents |
|---|---|
| `ip/` | one subcircuit a file: `yelta_bias`, `yelta_dda`, `yelta_stage2`, `yelta_divider`, `yelta_testmode`, then `core.spice` (`yelta_core`) and `yelta.spice` (`yelta`) |
| `layout/` | `core.py`, which draws `yelta_core`; `plot.py`, which draws its picture; `rules.py`, the project's own measure of the kit's rules LU.b and the wide-line spacing |
| `benches/` | ngspice decks of the channel: offset, transfer, loop, testmode, noise, supply, channel, production; of the studies: core_offset, technique (with `conventional_stage2.spice`), noise_devices, ref_loop, startup, rails, overload; of the datasheet: rejection, common_mode, swing, settling, test_load, powerup; `plots/`, the decks that write the plots' raw files; `studies.toml`, `crossings.toml`, `plots.toml`, `recovery.toml` and `datasheet.toml`, configurations outside CI; `figures.py`, the shared reader of run logs; the gain-sensitivity command bench, `plots.py` and the table scripts of the make targets |
| `signoff/` | `yelta.toml` (the channel), `core.toml` (the drawn core), the locked `yelta.limits.toml` and the pending list |
| `model/` | `yelta_model.py`, the error and noise model; `blocks.py`, its block benches (the command bench `model`); `table.py`, the page of `make model`; `rawfile.py`, the reader of ngspice raw files; `measure.py`, the measures of sweeps, loops, steps and noise |
| `tests/` | pytest cases of the rule script, the table scripts, the reader, the measures, the model, the plot script and the production limits, their own inputs written by `tests/cases/`; `faults/`, planted faults applied by signoff to a copy |
| `doc/` | `datasheet.rst`, `production_test.rst`, `design_review.rst`, `failures.rst`, `gain_spread.rst`; the generated `model.rst`, `characterisation.rst`, `crossings.rst` and `technique.rst`; `core_layout.png` and the plots of `make plots` |
