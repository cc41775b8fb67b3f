#!/usr/bin/env python3
"""Table of the crossings run: each bench's figures at each crossing, held to the locked limits."""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)

# figures shown beside the rows: the margins that the crossings are run for
MARGINS = ["loop.vds_in_mv", "loop.vds_tail_mv", "loop.a1_vv", "loop.a2_vv"]


class CrossingError(Exception):
    pass


def load_rows(config):
    """Every [[spec]] row of the configuration and its includes that has a min or a max."""
    rows = []
    pending = [config]
    while pending:
        path = pending.pop()
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingError(f"{path}: {error}") from None
        if "include" in data:
            includes = data["include"]
            pending += [ROOT / name for name in ([includes] if isinstance(includes, str) else includes)]
        for row in data.get("spec", []):
            if "statistic" in row or ("min" not in row and "max" not in row):
                continue
            rows.append(row)
    return rows


def read_figures(log):
    if not log.is_file():
        raise CrossingError(f"{log} is missing")
    figures = {}
    for name, text in FIGURE.findall(log.read_text(errors="replace")):
        try:
            value = float(text)
        except ValueError:
            raise CrossingError(f"{log}: {name} = {text} is no number") from None
        if not math.isfinite(value):
            raise CrossingError(f"{log}: {name} = {text} is not finite")
        figures[name] = value
    return figures


def judge(value, row):
    """'met' or 'missed' against the row's min and max."""
    if "min" in row and value < row["min"]:
        return "missed"
    if "max" in row and value > row["max"]:
        return "missed"
    return "met"


def collect(run, benches, corners):
    figures = {}
    for corner in corners:
        for bench in benches:
            for name, value in read_figures(run / "spec" / bench / corner / "run.log").items():
                figures[(corner, f"{bench}.{name}")] = value
    return figures


def results(figures, rows, benches, corners):
    """(corner, row, value, verdict) for every row whose bench ran; a missing figure is an error."""
    judged = []
    for row in rows:
        if row["figure"].split(".")[0] not in benches:
            continue
        for corner in corners:
            key = (corner, row["figure"])
            if key not in figures:
                raise CrossingError(f"{row['figure']} was not printed at {corner}")
            verdict = judge(figures[key], row)
            if row.get("stretch"):
                verdict += " (stretch)"
            judged.append((corner, row, figures[key], verdict))
    return judged


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True)
    if head.returncode != 0:
        raise CrossingError("git rev-parse failed: " + head.stderr.strip())
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def grid(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    def join(cells):
        return "  ".join(str(c).ljust(w) for c, w in zip(cells, widths)).rstrip()
    return "\n".join([rule, join(header), rule] + [join(line) for line in lines] + [rule])


def page(judged, figures, corners, conditions, command, revision):
    rows = []
    for row in dict.fromkeys(id(r) for _, r, _, _ in judged):
        rows.append(next(r for _, r, _, _ in judged if id(r) == row))
    header = ["crossing", "process, supply, temperature, R and C"]
    header += [f"{r['name']} ({r['unit']})" for r in rows] + ["verdict"]
    lines = []
    for corner in corners:
        line = [corner, conditions[corner]]
        misses = []
        for row in rows:
            _, _, value, verdict = next(j for j in judged if j[0] == corner and j[1] is row)
            line.append(f"{value:.4g}")
            if verdict == "missed":
                misses.append(row["name"])
        line.append("missed: " + ", ".join(misses) if misses else "every row met")
        lines.append(line)

    margin_lines = [[corner] + [f"{figures[(corner, name)]:.4g}" if (corner, name) in figures
                                else "not printed" for name in MARGINS] for corner in corners]
    limits = "\n".join(f"- ``{r['name']}``: ``{r['figure']}`` {limit_text(r)} {r['unit']}"
                       + (" (stretch, gates nothing)" if r.get("stretch") else "") for r in rows)
    return f"""Crossings
=========

This page is generated by ``benches/crossings_table.py`` from the run ``{command}`` on commit
{revision}. Every figure simulates the extracted core, with the other blocks on their schematics.
Edit the generator, not the page.

Each block's shortest bench runs once, without mismatch, at the crossings of the process, supply,
temperature and passive ranges that no locked corner names: slow devices with the least resistance
and capacitance (bcs) at 1.08 V, cold and hot; fast devices hot at 1.08 V; fast devices with the
most resistance and capacitance (wcs) at 1.32 V, cold and hot; and slow NMOS with fast PMOS (sf) at
both ends of supply and temperature. Slow and cold at 1.08 V (ss_cold) and fs hot at 1.08 V
(fs_hot) are locked corners, run by CI at every landing. The bias, the DDA and stage 2 are
seen by the offset bench (headroom, VDS margins, systematic offset) and the loop bench (A1, A2,
open-loop gain, phase margin in both modes), the divider by the transfer bench (closed-loop gain),
the test mode by the test-mode bench and the supply by the supply bench. Every row of the locked
limits whose figure these benches print is held to its limit at every crossing, including the rows
that the specification states at one corner only. Rows of a statistic over mismatch samples are left
out, since the crossings run without mismatch.

Rows and limits:

{limits}

{grid(header, lines)}

Margins at the same runs:

{grid(["crossing"] + MARGINS, margin_lines)}
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path)
    parser.add_argument("--config", type=Path, required=True)
    parser.add_argument("--benches", required=True)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    benches = args.benches.split(",")
    corners = args.corners.split(",")

    try:
        data = tomllib.loads(args.config.read_text())
        conditions = {}
        for corner in data.get("corner", []):
            passives = corner.get("res", "typ")
            conditions[corner["name"]] = (f"{corner['process']}, {corner['vdd']:g} V, "
                                          f"{corner['temp']:g} C, {passives}")
        unknown = [c for c in corners if c not in conditions]
        if unknown:
            raise CrossingError(f"{args.config} has no corner {', '.join(unknown)}")
        rows = load_rows(args.config)
        figures = collect(args.run, benches, corners)
        judged = results(figures, rows, benches, corners)
        text = page(judged, figures, corners, conditions, args.command, commit())
    except (CrossingError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1

    # the page is written even when a row is missed, and the exit code says so
    args.out.write_text(text)
    misses = [(c, r["name"]) for c, r, _, verdict in judged if verdict == "missed"]
    for corner, name in misses:
        print(f"missed: {name} at {corner}")
    print(f"{len(judged)} judgements, {len(misses)} missed; wrote {args.out}")
    return 2 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
