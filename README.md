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

The design is a first cut on schematics with estimated wire loads. The core is not drawn yet, so no
figure below is extracted.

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

From `signoff run signoff/yelta.toml -j 4` on commit 57a5777 (2026-12-25), its `spec/table.md`.
Every figure is schematic, with wire loads estimated by the kit's `cparasitic`. Worst is the worst
value over the five locked corners (tt; ss_cold, fs_hot at 1.08 V; ff_cold, ff_hot at 1.32 V) and,
where a row asks, over 200 fixed-seed mismatch samples.

| row | limit | worst | unit | where | level | status |
|---|---|---|---|---|---|---|
| systematic input offset | at most 50 | 14.8 | uV | ff_hot | schematic | met |
| offset yield, +-3 mV, 1.08 V | at least 0.95 | 1 | share | 200 samples at -40 and 85 C | schematic | met |
| closed-loop gain | 9.9 to 10.1 | 9.974 | V/V | fs_hot | schematic | met |
| closed-loop gain, mean +- 3 sigma of 200 samples (project row gain_spread) | 9.9 to 10.1 | 10.074 | V/V | ff_cold | schematic | met |
| phase margin, follower, TEST loaded | at least 50 | 81.9 | deg | ff_hot | schematic | met |
| phase margin, gain 10 | at least 55 | 66.2 | deg | ff_cold | schematic | met |
| test-mode agreement ratio | at most 1 | 0.19 | ratio | 800 samples, tt, 85 C, 1.32 V worst | schematic | met |
| input noise at 10 kHz | at most 50 | 38.4 | nV/rtHz | tt | schematic | met |
| supply current | at most 200 | 105.9 | uA | tt | schematic | met |
| open-loop gain | at least 60 | 70.0 | dB | ss_cold | schematic | met |
| transfer error, -20 to +20 mV (function_tt) | at most 2 | 0.42 | mV | tt | schematic | met |
| settled error after power-up and steps (function) | at most 2 | 0.46 | mV | ff_hot | schematic | met |
| model against transistors, closed-loop gain | at most 0.2 | | % | | | not built |
| bandwidth at ss, 85 C (stretch) | at least 300 | 387 | kHz | ss_cold at 85 C | schematic | met |
| offset yield, +-2 mV (stretch) | at least 0.95 | 1 | share | 200 samples at -40 and 85 C | schematic | met |

The specification asks for the offset, gain, phase-margin and bandwidth rows on the extracted core.
Those rows are met here on the schematic only; the run ends SIGNOFF OPEN, and `signoff/pending` lists
what is still open. The gain spread per corner is in `doc/gain_spread.rst`, the crossings of the
ranges that no locked corner names in `doc/crossings.rst`, and the half-circuit stage 2 against a
conventional one in `doc/technique.rst`.

## Commands

```
make sim               # every bench at tt, each printing its figures
make test              # the CI check: the pytest cases, the pending list, then signoff run signoff/yelta.toml
make gain-spread       # 200 mismatch samples of the transfer bench at every locked corner: mean, sigma, share within 1%
make gain-sensitivity  # the gain's sensitivity to each device times the kit's sigma for its area
make gain-groups       # 100 samples with one group of devices mismatched at a time
make crossings         # each block's shortest bench at the crossings; writes doc/crossings.rst
make technique         # the half-circuit stage 2 against a conventional one; writes doc/technique.rst
```

`make sim CORNER=ff_hot` runs the benches at another locked corner, and `JOBS=N` sets the cores of the
longer targets (default 4). `.ci/run` installs make and git where they are missing and calls `make
test`. The project row gain_spread adds 1000 transfer runs to CI, about 2 minutes on 4 cores
(`make gain-spread` took 2 min 10 s).

## Tools

- `signoff`, the project's sign-off command (`signoff help`). Only a last line of SIGNOFF PASS is
  signed off; SIGNOFF OPEN means every miss is on the pending list.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).
- GNU make.

## Tree

| folder | contents |
|---|---|
| `ip/` | one subcircuit a file: `yelta_bias`, `yelta_dda`, `yelta_stage2`, `yelta_divider`, `yelta_testmode`, then `core.spice` (`yelta_core`) and `yelta.spice` (`yelta`) |
| `benches/` | ngspice decks: offset, transfer, loop, testmode, noise, supply, channel, technique (with `conventional_stage2.spice`); `studies.toml` and `crossings.toml`, configurations outside CI; the gain-sensitivity command bench and the table scripts of the make targets |
| `signoff/` | `yelta.toml`, the locked `yelta.limits.toml` and the pending list |
| `tests/` | pytest cases of the table scripts; `faults/`, planted faults applied by signoff to a copy |
| `doc/` | `design_review.rst` (the design-review findings and what closes them), `failures.rst`, `gain_spread.rst`, and the generated `crossings.rst` and `technique.rst` |
