#!/usr/bin/env python3
"""Closed-loop gain over the transfer bench's mismatch samples, per corner."""

import argparse
import math
import sys
from pathlib import Path

from figures import FigureError, read_figures

TARGET_VV = 10.0
TOLERANCE_VV = 0.1


def read_gain(log):
    figures = read_figures(log)
    if "gain_vv" not in figures:
        raise FigureError(f"{log} holds no gain_vv line")
    return figures["gain_vv"]


def corner_gains(run, corner, samples):
    folder = run / "spec" / "transfer"
    return [read_gain(folder / f"{corner}_sample_{k}" / "run.log") for k in range(1, samples + 1)]


def statistics(gains):
    if len(gains) < 2:
        raise FigureError("a spread needs at least two samples")
    mean = sum(gains) / len(gains)
    sigma = math.sqrt(sum((g - mean) ** 2 for g in gains) / (len(gains) - 1))
    inside = sum(TARGET_VV - TOLERANCE_VV <= g <= TARGET_VV + TOLERANCE_VV for g in gains)
    return {"mean": mean, "sigma": sigma, "share": inside / len(gains),
            "margin": abs(mean - TARGET_VV) + 3 * sigma}


def worst(results):
    """The corner with the largest |mean - 10| + 3 sigma."""
    return max(results, key=lambda corner: results[corner]["margin"])


def table(results):
    lines = ["corner    samples  mean      sigma    within 1%  |mean-10|+3sigma"]
    for corner, figures in results.items():
        lines.append(f"{corner:<9} {figures['samples']:>7}  {figures['mean']:.4f}  "
                     f"{figures['sigma']:.4f}   {100 * figures['share']:6.1f}%    "
                     f"{figures['margin']:.4f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="the folder that signoff sim --out was given")
    parser.add_argument("--corners", required=True, help="corner names, with commas between them")
    parser.add_argument("--samples", type=int, required=True)
    args = parser.parse_args(argv)

    try:
        results = {}
        for corner in args.corners.split(","):
            figures = statistics(corner_gains(args.run, corner, args.samples))
            figures["samples"] = args.samples
            results[corner] = figures
    except FigureError as error:
        print(f"gain_spread: {error}", file=sys.stderr)
        return 1

    print(table(results))
    corner = worst(results)
    margin = results[corner]["margin"]
    verdict = "met" if margin <= TOLERANCE_VV else "missed"
    print(f"worst corner {corner}: |mean-10|+3sigma = {margin:.4f} V/V, target 0.1, {verdict}")
    return 0 if verdict == "met" else 1


if __name__ == "__main__":
    sys.exit(main())
