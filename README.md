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
 REF ──────────┤ pair B ──┤ D1 (diode), O1 ─> 8 x (MP5, MN8, MN7)  │        ├─ R2 = 9 Ru ─┐ TAP
        FB ────┘          │ tails MTA, MTB   RZ + CC, CT by TM     │        │             └─ R1 = Ru ─ REF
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

From `signoff run signoff/yelta.toml` on commit 2845313 (2026-12-25), its `spec/table.md`. Every
figure is schematic, with wire loads estimated by the kit's `cparasitic`. Worst is the worst value
over the five locked corners (tt; ss_cold, fs_hot at 1.08 V; ff_cold, ff_hot at 1.32 V) and, where a
row asks, over 200 fixed-seed mismatch samples.

| row | limit | worst | unit | where | level | status |
|---|---|---|---|---|---|---|
| systematic input offset | at most 50 | 12.5 | uV | ff_hot | schematic | met |
| offset yield, +-3 mV, 1.08 V | at least 0.95 | 1 | share | 200 samples at -40 and 85 C | schematic | met |
| closed-loop gain | 9.9 to 10.1 | 9.933 | V/V | fs_hot | schematic | met |
| phase margin, follower, TEST loaded | at least 50 | 82.1 | deg | ff_cold | schematic | met |
| phase margin, gain 10 | at least 55 | 67.7 | deg | ff_cold | schematic | met |
| test-mode agreement ratio | at most 1 | 0.20 | ratio | 800 samples, tt, 85 C, 1.32 V worst | schematic | met |
| input noise at 10 kHz | at most 50 | 38.1 | nV/rtHz | tt | schematic | met |
| supply current | at most 200 | 108.4 | uA | tt | schematic | met |
| open-loop gain | at least 60 | 69.6 | dB | ss_cold | schematic | met |
| transfer error, -20 to +20 mV (function_tt) | at most 2 | 1.24 | mV | tt | schematic | met |
| settled error after power-up and steps (function) | at most 2 | 1.54 | mV | fs_hot | schematic | met |
| model against transistors, closed-loop gain | at most 0.2 | | % | | | not built |
| bandwidth at ss, 85 C (stretch) | at least 300 | 382 | kHz | ss_cold at 85 C | schematic | met |
| offset yield, +-2 mV (stretch) | at least 0.95 | 1 | share | 200 samples at -40 and 85 C | schematic | met |

The specification asks for the offset, gain, phase-margin and bandwidth rows on the extracted core.
Those rows are met here on the schematic only; the run ends SIGNOFF OPEN, and `signoff/pending` lists
what is still open.

## Commands

```
make sim     # every bench at tt, each printing its figures
make test    # the CI check: prints signoff/pending, then runs signoff run signoff/yelta.toml
make rules   # LU.b and the wide-line spacing measured on build/gds/yelta_core.gds
make test-rules   # pytest cases of layout/rules.py
```

`make sim CORNER=ff_hot` runs the benches at another locked corner. `.ci/run` installs make and git
where they are missing and calls `make test`.

## Tools

- `signoff`, the project's sign-off command (`signoff help`). Only a last line of SIGNOFF PASS is
  signed off; SIGNOFF OPEN means every miss is on the pending list.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).
- GNU make.
- Python 3 with the packages in `tests/requirements.txt` (klayout, pytest) for `layout/rules.py`
  and its tests.

## Tree

| folder | contents |
|---|---|
| `ip/` | one subcircuit a file: `yelta_bias`, `yelta_dda`, `yelta_stage2`, `yelta_divider`, `yelta_testmode`, then `core.spice` (`yelta_core`) and `yelta.spice` (`yelta`) |
| `benches/` | ngspice decks: offset, transfer, loop, testmode, noise, supply, channel |
| `signoff/` | `yelta.toml`, the locked `yelta.limits.toml` and the pending list |
| `layout/` | `rules.py`, the project's own measure of the kit's rules LU.b and the wide-line spacing |
| `tests/` | pytest cases of `layout/rules.py`, whose layouts `tests/cases/rule_layouts.py` writes at test time |
| `tests/faults/` | planted faults, applied by signoff to a copy |
| `doc/` | `design_review.rst` (the design-review findings and what closes them), `failures.rst` |
