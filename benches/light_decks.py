#!/usr/bin/env python3
"""Page of the light decks: each against its full bench on the same runs, figure by figure."""

import argparse
import sys
from pathlib import Path

from figures import FigureError, commit, grid, read_figures, sample_figures

# ngspice's last line of a deck that ran its .control block to the end
LAST_LINE = "Note: Simulation executed from .control section"
CORNERS = ["tt", "ss_cold", "fs_hot", "ff_cold", "ff_hot"]


class Row:
    def __init__(self, rows, folder, light, full, figures, condition=None, where=None):
        self.rows = rows                # the specification's rows that read the light deck
        self.name = ", ".join(rows)
        self.folder = folder            # the run's folder below the runs given
        self.light = light              # (bench, deck)
        self.full = full
        self.figures = figures          # compared, the row's own first
        self.condition = condition      # sampled at this condition, else at each of CORNERS
        self.where = where


ROWS = [
    Row(("offset_yield", "offset_yield_2mv"), "offset", ("offset", "benches/offset_chord.sp"),
        ("offset_sweep", "benches/offset.sp"), ["within_3mv", "within_2mv", "vos_uv"],
        condition="tt_temp_85.0_vdd_1.08", where="tt, 1.08 V, 85 C"),
    Row(("sys_offset",), "corners", ("offset", "benches/offset_chord.sp"),
        ("offset_sweep", "benches/offset.sp"), ["vos_abs_uv"], where="5 corners, no mismatch"),
    Row(("tm_agreement",), "testmode", ("testmode", "benches/testmode_chord.sp"),
        ("testmode_sweep", "benches/testmode.sp"),
        ["agreement_ratio", "vos_normal_uv", "vos_test_uv"],
        condition="tt_temp_85.0_vdd_1.32", where="tt, 1.32 V, 85 C"),
    Row(("gain_spread",), "gain", ("transfer_ends", "benches/transfer_ends.sp"),
        ("transfer", "benches/transfer.sp"), ["gain_vv"], condition="tt", where="tt"),
]


def complete(log):
    """A log that ngspice wrote to its end, with no error line."""
    lines = log.read_text(errors="replace").splitlines()
    if not lines or lines[-1].strip() != LAST_LINE:
        raise FigureError(f"{log} is cut short: its last line is not '{LAST_LINE}'")
    errors = [line for line in lines if line.lower().lstrip().startswith("error")]
    if errors:
        raise FigureError(f"{log}: {errors[0].strip()}")


def seconds(folder):
    """A run's time: its log's last write less its deck's write."""
    deck, log = folder / "run.sp", folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            raise FigureError(f"{path} is missing")
    time = log.stat().st_mtime - deck.stat().st_mtime
    if time < 0:
        raise FigureError(f"{log} is older than its deck")
    return time


def bench_runs(runs, row, bench, samples):
    """The figures and the times of one bench's runs for a row, in the order of the runs."""
    folder = runs / row.folder / "spec" / bench
    if row.condition is not None:
        found = sample_figures(folder, row.condition, samples, row.figures)
        names = [f"{row.condition}_sample_{k}" for k in range(1, samples + 1)]
    else:
        names = CORNERS
        found = []
        for name in names:
            figures = read_figures(folder / name / "run.log")
            missing = [figure for figure in row.figures if figure not in figures]
            if missing:
                raise FigureError(f"{folder / name / 'run.log'} holds no {', '.join(missing)}")
            found.append(figures)
    for name in names:
        complete(folder / name / "run.log")
    return found, [seconds(folder / name) for name in names]


def compare(runs, samples):
    """Per row: the largest |light - full| of each figure over the runs, and the mean time a run."""
    table = []
    for row in ROWS:
        light, light_times = bench_runs(runs, row, row.light[0], samples)
        full, full_times = bench_runs(runs, row, row.full[0], samples)
        largest = {name: max(abs(a[name] - b[name]) for a, b in zip(light, full))
                   for name in row.figures}
        table.append((row, largest, sum(light_times) / len(light_times),
                      sum(full_times) / len(full_times), len(light_times)))
    return table


def page(table, samples, command, revision):
    lines = []
    for row, largest, light_s, full_s, count in table:
        for k, name in enumerate(row.figures):
            first = k == 0
            lines.append([row.name if first else "", row.where if first else "",
                          f"{row.light[0]}, {row.full[0]}" if first else "", name,
                          f"{largest[name]:.3g}", f"{light_s:.2f}" if first else "",
                          f"{full_s:.2f}" if first else "", str(count) if first else ""])
    header = ["row", "runs at", "light, full bench", "figure", "largest difference",
              "light (s/run)", "full (s/run)", "runs"]
    decks = "\n".join(f"- ``{bench}`` (``{deck}``) for {', '.join(f'``{r}``' for r in rows)}; "
                      f"its full bench is ``{full}`` (``{full_deck}``)."
                      for (bench, deck), (full, full_deck), rows in decks_of(table))
    return f"""Light decks of the sampled rows
===============================

This page is generated by ``benches/light_decks.py`` from the run ``{command}`` on commit
{revision}. Edit the generator, not the page.

The rows over mismatch samples read decks that compute only the figures they judge, with the
circuit, conditions, solver start and tolerances of the full benches:

{decks}

The offset decks take the chord of the two points of the full sweep's grid (1 mV steps of vin) that
bracket the null, as the full sweep's ``meas`` does, first over vin -1 to +1 mV and over the full
span only where no null lies there. The test-mode deck puts the null search and TM's four steps
into one nested DC sweep, so it solves one operating point from a cold start where the full bench
solves two. The gain deck solves the two end points of the transfer sweep, which are all that
``gain_vv`` reads, and runs no AC analysis.

Each pair below ran the same fixed-seed samples ({samples} at one of the row's conditions) or, for
``sys_offset``, the five locked corners without mismatch. The largest difference is the largest
abs(light - full) over those runs; 0/1 figures must agree exactly. A run's time is its log's last
write less its deck's write, averaged over the runs, one ngspice thread a run and two runs at once
on a shared machine, so the times compare the decks rather than rate the machine.

{grid(header, lines)}
"""


def decks_of(table):
    """Each light deck with its full bench and every row that reads it."""
    seen = {}
    for row, *_ in table:
        seen.setdefault((row.light, row.full), []).extend(row.rows)
    return [(light, full, rows) for (light, full), rows in seen.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", type=Path, help="the folder of the runs: offset, corners, testmode "
                        "and gain below it")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    if args.samples < 1:
        parser.error("--samples must be 1 or more")
    try:
        table = compare(args.runs, args.samples)
        for row, largest, *_ in table:
            for name in row.figures:
                if name.startswith("within_") and largest[name] != 0:
                    raise FigureError(f"{row.name}: {name} differs between the light and the full deck")
        text = page(table, args.samples, args.command, commit())
    except (FigureError, OSError) as error:
        print(f"light_decks: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
