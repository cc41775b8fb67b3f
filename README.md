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

From `bash .ci/run` on a clean clone of commit 2695ce3 (2026-12-25): `signoff run
signoff/yelta.toml`, its `spec/table.md` and `spec/values.csv`, ending SIGNOFF OPEN with only the
model's row open. The level is extracted where the benches simulate the core from Magic's
extraction (the other blocks stay schematic). The schematic column is `signoff sim
signoff/yelta.toml offset transfer loop --corner tt,ss_cold,fs_hot,ff_cold,ff_hot --schematic` on
the same commit. Worst is the worst value over the five locked corners (tt; ss_cold, fs_hot at
1.08 V; ff_cold, ff_hot at 1.32 V) and, where a row asks, over 200 fixed-seed mismatch samples.

| row | limit | worst | unit | where | level | schematic | status |
|---|---|---|---|---|---|---|---|
| systematic input offset | at most 50 | 14.4 | uV | ff_hot | extracted | 15.0 | met |
| offset yield, +-3 mV, 1.08 V | at least 0.95 | 1 | share | 200 samples at -40 and 85 C | extracted | | met |
| closed-loop gain | 9.9 to 10.1 | 9.974 | V/V | fs_hot | extracted | 9.974 | met |
| closed-loop gain, mean +- 3 sigma of 200 samples (project row gain_spread) | 9.9 to 10.1 | 10.074 | V/V | ff_cold | extracted | | met |
| phase margin, follower, TEST loaded | at least 50 | 80.6 | deg | ff_cold | extracted | 82.0 (ff_hot) | met |
| phase margin, gain 10 | at least 55 | 64.9 | deg | ff_cold | extracted | 66.3 | met |
| test-mode agreement ratio | at most 1 | 0.21 | ratio | 800 samples, tt, 85 C, 1.32 V worst | extracted | | met |
| input noise at 10 kHz | at most 50 | 38.4 | nV/rtHz | tt | extracted | | met |
| supply current | at most 200 | 106.0 | uA | tt | extracted | | met |
| open-loop gain | at least 60 | 70.0 | dB | ss_cold | extracted | 70.0 | met |
| transfer error, -20 to +20 mV (function_tt) | at most 2 | 0.42 | mV | tt | extracted | 0.42 | met |
| settled error after power-up and steps (function) | at most 2 | 0.43 | mV | ff_hot | extracted | | met |
| model against transistors, closed-loop gain | at most 0.2 | | % | | | | not built |
| bandwidth at ss, 85 C (stretch) | at least 300 | 393 | kHz | ss_cold at 85 C | extracted | 387 | met |
| offset yield, +-2 mV (stretch) | at least 0.95 | 1 | share | 200 samples at -40 and 85 C | extracted | | met |

signoff's table labels every row "met on the schematic", since three of the four leaf cells are
schematics; its note names those three, and each run's `cells.spice` holds `yelta_core, extracted
by Magic`. The extraction costs the phase margins 1.0 to 2.3 deg and moves the offsets by under
1 uV at every corner. The offset at each corner is 1.7, 6.7, 7.3, 1.5 and 14.4 uV extracted (1.9,
6.7, 7.5, 1.3 and 15.0 uV schematic).

### The drawn core

`signoff run signoff/core.toml` on the same clean clone ends SIGNOFF PASS: DRC with no error on the
kit's KLayout deck, LVS matched (Magic and netgen), capacitance extracted (5,987 fF of wiring), and
the core alone as a unity follower (`benches/core_offset.sp`) within 50 uV of systematic offset:
2.0 uV at tt, 6.8 uV at ss_cold and 11.0 uV at ff_hot. The core is 245.2 by 390.5 um
(`yelta_core.area_um2` = 95,770). The planted layout fault (pair A's drain straps swapped) is caught
by LVS. The project's own measures of the kit's rules LU.b and the wide-line spacing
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
make characterise      # the datasheet's benches at every locked corner; writes doc/characterisation.rst
make production-test   # the production bench and the limits' mismatch runs; writes doc/production_test.rst
```

`make sim CORNER=ff_hot` runs the benches at another locked corner, and `JOBS=N` sets the cores of
the longer targets (default 4). `.ci/run` installs make and git where they are missing and the
Python packages of `tests/requirements.txt`, then calls `make test`. The whole of it took 14
minutes on 8 cores for the run above.

## Tools

- `signoff`, the project's sign-off command (`signoff help`). Only a last line of SIGNOFF PASS is
  signed off; SIGNOFF OPEN means every miss is on the pending list.
- ngspice 45, Magic, netgen and KLayout, and the IHP SG13G2 kit under `$PDK_ROOT` (default
  `/opt/pdk`).
- Python 3 with the packages in `tests/requirements.txt` (klayout, pytest) for the layout scripts,
  the table scripts and the tests; `make layout` runs `layout/core.py` under `$PYTHON_EXE` where it
  is set.
- GNU make.

## Tree

| folder | contents |
|---|---|
| `ip/` | one subcircuit a file: `yelta_bias`, `yelta_dda`, `yelta_stage2`, `yelta_divider`, `yelta_testmode`, then `core.spice` (`yelta_core`) and `yelta.spice` (`yelta`) |
| `layout/` | `core.py`, which draws `yelta_core`; `plot.py`, which draws its picture; `rules.py`, the project's own measure of the kit's rules LU.b and the wide-line spacing |
| `benches/` | ngspice decks: offset, transfer, loop, testmode, noise, supply, channel, core_offset, technique (with `conventional_stage2.spice`), noise_devices; `studies.toml` and `crossings.toml`, configurations outside CI; the gain-sensitivity command bench and the table scripts of the make targets |
| `signoff/` | `yelta.toml` (the channel), `core.toml` (the drawn core), the locked `yelta.limits.toml` and the pending list |
| `tests/` | pytest cases of the rule script and the table scripts, their own inputs written by `tests/cases/`; `faults/`, planted faults applied by signoff to a copy |
| `doc/` | `design_review.rst`, `failures.rst`, `gain_spread.rst`, the generated `crossings.rst` and `technique.rst`, and `core_layout.png` |
