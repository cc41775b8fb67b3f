"""Figures of signoff's run logs, and the pieces that the generated pages share."""

import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# "name = value" alone on a line; the spaces never reach across a line break
FIGURE = re.compile(r"^(\w+)[ \t]*=[ \t]*(\S+)[ \t]*$", re.M)


class FigureError(Exception):
    pass


def read_figures(log):
    if not log.is_file():
        raise FigureError(f"{log} is missing")
    figures = {}
    for name, text in FIGURE.findall(log.read_text(errors="replace")):
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"{log}: {name} = {text} is no number") from None
        if not math.isfinite(value):
            raise FigureError(f"{log}: {name} = {text} is not finite")
        figures[name] = value
    return figures


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True)
    if head.returncode != 0:
        raise FigureError("git rev-parse failed: " + head.stderr.strip())
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def grid(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    def join(cells):
        return "  ".join(str(c).ljust(w) for c, w in zip(cells, widths)).rstrip()
    return "\n".join([rule, join(header), rule] + [join(line) for line in lines] + [rule])
