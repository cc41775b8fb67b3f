"""Figures of signoff's run logs, and the pieces that the generated pages share."""

import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# "name = value" alone on a line; the spaces never reach across a line break
FIGURE = re.compile(r"^(\w+)[ \t]*=[ \t]*(\S+)[ \t]*$", re.M)
# the four leaves of the macro, with the words that the pages give them; a run's cells.spice
# marks each leaf that it holds from Magic's extraction with "* LEAF, extracted by Magic"
LEAVES = {"yelta_core": "core", "yelta_bias": "bias", "yelta_divider": "divider",
          "yelta_testmode": "test mode"}
# the folders whose uncommitted changes would make a generated page name a commit that did not
# make it
SOURCES = ("ip", "benches", "layout", "signoff")
# ngspice's last line of a deck that ran its .control block to the end
LAST_LINE = "Note: Simulation executed from .control section"


class FigureError(Exception):
    pass


def finite(text, where):
    """The number that text holds; where (a file, and a line or a name) leads the error."""
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{where} {text} is no number") from None
    if not math.isfinite(value):
        raise FigureError(f"{where} {text} is not finite")
    return value


def read_figures(log):
    if not log.is_file():
        raise FigureError(f"{log} is missing")
    figures = {}
    for name, text in FIGURE.findall(log.read_text(errors="replace")):
        figures[name] = finite(text, f"{log}: {name} =")
    return figures


def complete(log):
    """A log that ngspice wrote to its end, with no error line."""
    if not log.is_file():
        raise FigureError(f"{log} is missing")
    lines = log.read_text(errors="replace").splitlines()
    if not lines or lines[-1].strip() != LAST_LINE:
        raise FigureError(f"{log} is cut short: its last line is not '{LAST_LINE}'")
    errors = [line for line in lines if line.lower().lstrip().startswith("error")]
    if errors:
        raise FigureError(f"{log}: {errors[0].strip()}")


def leaf_levels(folder):
    """{leaf: 'extracted' or 'schematic'} for each of the four leaves in the run's cells.spice:
    extracted where the extraction line stands above the leaf's subcircuit (Magic's own, or the
    project's, which is Magic's with parallel fingers merged), schematic where the subcircuit
    stands alone. A leaf that is not there at all is an error."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise FigureError(f"{cells} is missing")
    text = cells.read_text(errors="replace")
    levels = {}
    for leaf in LEAVES:
        if f"* {leaf}, extracted by Magic\n" in text or f"* {leaf}, extracted by the project\n" in text:
            levels[leaf] = "extracted"
        elif re.search(rf"^\.subckt\s+{leaf}\s", text, re.M | re.I):
            levels[leaf] = "schematic"
        else:
            raise FigureError(f"{cells} holds no {leaf}")
    return levels


def run_level(folder):
    """'extracted' where the run's cells.spice holds Magic's extraction of all four leaves,
    'schematic' where it holds none, and otherwise which leaves are which."""
    levels = leaf_levels(folder)
    if set(levels.values()) == {"extracted"}:
        return "extracted"
    if set(levels.values()) == {"schematic"}:
        return "schematic"
    def names(level):
        return ", ".join(LEAVES[leaf] for leaf, found in levels.items() if found == level)
    return f"extracted {names('extracted')}, schematic {names('schematic')}"


def sample_figures(folder, condition, samples, names):
    """The figures of samples 1 to samples of one condition in a bench's folder of a run, each
    holding every one of names; a run with more samples than that is an error."""
    found = []
    for k in range(1, samples + 1):
        log = folder / f"{condition}_sample_{k}" / "run.log"
        figures = read_figures(log)
        missing = [name for name in names if name not in figures]
        if missing:
            raise FigureError(f"{log} holds no {', '.join(missing)}")
        found.append(figures)
    extra = folder / f"{condition}_sample_{samples + 1}"
    if extra.exists():
        raise FigureError(f"{extra} exists: the run holds more than {samples} samples")
    return found


def mean_sigma(values):
    """The mean and the sample standard deviation."""
    if len(values) < 2:
        raise FigureError("a spread needs at least two values")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((x - mean) ** 2 for x in values) / (len(values) - 1))


def commit(root=ROOT):
    """The short name of HEAD. A page names the commit that made it, so a tree whose sources
    (SOURCES) differ from HEAD, staged, unstaged or untracked, is refused with its paths."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                          text=True)
    if head.returncode != 0:
        raise FigureError("git rev-parse failed: " + head.stderr.strip())
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all", "--", *SOURCES],
                            cwd=root, capture_output=True, text=True)
    if status.returncode != 0:
        raise FigureError("git status failed: " + status.stderr.strip())
    dirty = [line[3:] for line in status.stdout.splitlines() if line.strip()]
    if dirty:
        raise FigureError(f"uncommitted changes in {', '.join(SOURCES)}: {', '.join(dirty)}; "
                          f"commit them first, so that the page names the commit that made it")
    return head.stdout.strip()


def grid(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    def join(cells):
        return "  ".join(str(c).ljust(w) for c, w in zip(cells, widths)).rstrip()
    return "\n".join([rule, join(header), rule] + [join(line) for line in lines] + [rule])
