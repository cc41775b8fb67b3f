#!/usr/bin/env python3
"""Closed-loop gain over the transfer bench's mismatch samples, per corner."""

import argparse
import sys
from pathlib import Path

from figures import FigureError, mean_sigma, sample_figures

TARGET_VV = 10.0
TOLERANCE_VV = 0.1


def corner_gains(run, corner, samples):
    found = sample_figures(run / "spec" / "transfer", corner, samples, ["gain_vv"])
    return [figures["gain_vv"] for figures in found]


def statistics(gains):
    mean, sigma = mean_sigma(gains)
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
