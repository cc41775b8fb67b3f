#!/usr/bin/env python3
"""The model's figures per corner beside the channel's, printed and written as doc/model.rst."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from figures import FigureError, commit, grid, read_figures  # noqa: E402

GAIN_SPREAD = ROOT / "doc" / "gain_spread.rst"
LIMITS_MV = (3, 2)

GAIN_FIGURES = ["gain_model_vv", "gain_channel_vv", "gain_agreement_pct", "gm_ratio",
                "divider_ratio", "a1_vv", "a2_sweep_vv", "aol_sweep_db"]
DIGITS = {"gain_model_vv": 6, "gain_channel_vv": 6, "gain_agreement_pct": 2, "gm_ratio": 6,
          "divider_ratio": 5}
MODEL_FIGURES = ["bandwidth_khz", "phase_margin_deg", "offset_uv", "offset_sigma_uv", "noise_nv"]
LINEARITY_FIGURES = ["linearity_mv", "linearity_pct", "channel_linearity_mv",
                     "worst_error_model_mv", "channel_worst_error_mv"]


def model_figures(run, condition):
    log = run / "spec" / "model" / condition / "command.log"
    figures = read_figures(log)
    missing = [name for name in GAIN_FIGURES + MODEL_FIGURES + LINEARITY_FIGURES
               + ["gain_sigma_vv", "gain_outside_1pct_ppm", "offset_outside_3mv_ppm",
                  "offset_outside_2mv_ppm"] if name not in figures]
    if missing:
        raise FigureError(f"{log} holds no {', '.join(missing)}")
    return figures


def offset_samples(run, condition, samples):
    """vos_uv and the two counts of every sample at one condition of the offset bench."""
    folder = run / "spec" / "offset"
    values = []
    for k in range(1, samples + 1):
        log = folder / f"{condition}_sample_{k}" / "run.log"
        figures = read_figures(log)
        for name in ("vos_uv", "within_3mv", "within_2mv"):
            if name not in figures:
                raise FigureError(f"{log} holds no {name}")
        values.append(figures)
    return values


def statistics(values):
    if len(values) < 2:
        raise FigureError("a spread needs at least two values")
    mean = sum(values) / len(values)
    sigma = (sum((v - mean) ** 2 for v in values) / (len(values) - 1)) ** 0.5
    return mean, sigma


def gain_spread(path=GAIN_SPREAD):
    """Per corner (mean, sigma, share within 1%) from the gain-spread page, and its run."""
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    text = path.read_text()
    run = re.search(r"From ``make gain-spread`` on commit (\w+)", text)
    rows = dict((corner, (float(mean), float(sigma), float(share))) for corner, mean, sigma, share
                in re.findall(r"^(\w+)\s+([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)%", text, re.M))
    if not run or not rows:
        raise FigureError(f"{path} holds no table of make gain-spread")
    return run.group(1), rows


def label(condition):
    """tt_temp_-40.0_vdd_1.08 as tt, 1.08 V, -40 C."""
    found = re.fullmatch(r"(\w+?)_temp_(-?[0-9.]+)_vdd_([0-9.]+)", condition)
    if not found:
        raise FigureError(f"condition {condition} names no temperature and supply")
    corner, temp, vdd = found.groups()
    return f"{corner}, {float(vdd):g} V, {float(temp):g} C"


def number(value, digits=4):
    return f"{value:.{digits}g}"


def ppm(value):
    return "under 1e-6" if value < 1e-6 else f"{value:.2g}"


def tables(corners, models, yields, samples, spread):
    spread_run, spread_rows = spread
    out = {}
    out["gain"] = grid(
        ["corner", "G model (V/V)", "G channel (V/V)", "agreement (%)", "gmA/gmB", "R2/R1",
         "A1 (V/V)", "A2 sweep (V/V)", "Aol sweep (dB)"],
        [[c] + [number(models[c][name], DIGITS.get(name, 4)) for name in GAIN_FIGURES]
         for c in corners])
    out["model"] = grid(
        ["corner", "bandwidth (kHz)", "phase margin (deg)", "offset (uV)", "sigma (uV)",
         "noise (nV/rtHz)"],
        [[c] + [number(models[c][name]) for name in MODEL_FIGURES] for c in corners])
    out["linearity"] = grid(
        ["corner", "model, line (mV)", "model, line (% FS)", "channel, line (mV)",
         "model, worst error (mV)", "channel worst_error_mv"],
        [[c] + [number(models[c][name], 3) for name in LINEARITY_FIGURES] for c in corners])

    rows = []
    for (condition, figures), sample in zip(yields.items(), samples.values()):
        mean, sigma = statistics([s["vos_uv"] for s in sample])
        row = [label(condition), number(figures["offset_uv"], 3), number(figures["offset_sigma_uv"], 3),
               number(mean, 3), number(sigma, 3)]
        for limit in LIMITS_MV:
            outside = sum(1 - s[f"within_{limit}mv"] for s in sample)
            row += [ppm(figures[f"offset_outside_{limit}mv_ppm"]),
                    f"{int(outside)} of {len(sample)}"]
        rows.append(row)
    out["offset_yield"] = grid(
        ["condition", "model mean (uV)", "model sigma (uV)", "samples' mean (uV)",
         "samples' sigma (uV)", "model outside 3 mV (ppm)", "samples outside 3 mV",
         "model outside 2 mV (ppm)", "samples outside 2 mV"], rows)

    rows = []
    for c in corners:
        row = [c, number(models[c]["gain_model_vv"], 5), number(models[c]["gain_sigma_vv"], 3),
               ppm(models[c]["gain_outside_1pct_ppm"])]
        if c in spread_rows:
            mean, sigma, share = spread_rows[c]
            row += [number(mean, 5), number(sigma, 3), f"{share:g}%"]
        else:
            row += ["", "", ""]
        rows.append(row)
    out["gain_yield"] = grid(
        ["corner", "model G (V/V)", "model sigma (V/V)", "model outside 1% (ppm)",
         f"samples' mean ({spread_run})", "samples' sigma", "samples within 1%"], rows)
    return out


PAGE = """\
.. generated by model/table.py from the runs of {command} on commit {commit}; edit the script,
   not this page

Error model
===========

The model in ``model/yelta_model.py`` predicts the channel's closed-loop gain, bandwidth, offset and
noise at each corner from figures that ``model/blocks.py`` measures on the blocks at that corner
(the ``model`` bench of ``signoff/yelta.toml``). It then projects the bridge sweep's linearity, the
offset yield and the gain yield beyond what the transistor runs sample. Every figure of the channel
here is extracted: the core is Magic's extraction, the other blocks are schematics.

Equations
---------

::

    G     = (gmA/gmB) (1 + R2/R1) / (1 + (1 + R2/R1)/Aol),  Aol = A1 A2
    G(f)  = (gmA/gmB) Aol(f) / (1 + Aol(f) beta(f)),
            beta(f) = 1 / ((1 + R2/R1) (1 + j 2 pi f (R1||R2 + R_TG) C_FB))
    Vos   = -i(O1) / gmA    at O1 where stage 2 puts OUT at REF, bridge balanced
    vn^2  = vn_core^2 + (gmB/gmA)^2 (vn_divider^2 + vn_TG^2)
    i(v)  = I_tail (1 + lambda vcm) tanh(v / (2 n UT)),  n = I_tail / (2 gm UT)

The bench reads OUT against the bridge while REF is fed through 50 ohm, so the divider's current
lifts REF with OUT: the channel's gain is G (1 + 50 ohm / (R1 + R2)). The gain's Aol takes A2 as
the chord of stage 2's curve over the full-scale swing of +-200 mV, since the bridge sweep's chord
sees the loop error at its ends, where A2 is lower.

The random offset adds the kit's threshold mismatch (A_VT 3.9 mV um NMOS, 2.2 mV um PMOS) and
current-factor mismatch (0.5% um, 0.33% um) of every DDA device in quadrature, each referred to pair
A's input by its measured gm over gmA (a current factor by its current over gmA), and MP5's
threshold over A1. The gain's sigma takes the two tails' mismatch through the measured sensitivity
of gmA to the tails' gate, and the rppd units' mismatch (1.5% um) through R2/R1, both through the
model's own sensitivities of G.

Block benches
-------------

Each runs inside the channel's surroundings (bridge, REF through 50 ohm, 5 uA bias, 2 pF, TEST
loaded) at the corner's models, supply and temperature:

=================  ==============================================================================
bench              measures
=================  ==============================================================================
dda                loop closed at DC, O1 held at AC by 1 F: gmA and gmB as the current into O1,
                   the load's gm from D1's impedance, C_FB from pair B's gate current at 1 MHz,
                   and gmA with the tails' gate stepped by +-1 mV
loop               loop closed at DC through 1 GH, pair B's gate driven through 1 F: A1, A2 and
                   Aol(f) against pair B's input
stage2             O1 held and swept both ways from balance, NB held: OUT against O1, the O1 level
                   for OUT = REF, and the chord A2
pairs              O1 held at that level: the DDA's current with the bridge balanced (offset), both
                   pairs steered fully (tail currents), pair B swept +-40 mV (lambda)
divider            the divider alone: R2/R1 and R1 + R2 from the chord of +-200 mV, its noise at TAP
switch             the test-mode block alone: TG_N's noise at FB, and R_TG from it (4 k T R)
core_noise         the core and its bias closed by a noiseless divider of the measured values
channel            the transfer bench's circuit, bridge swept +-20 mV in its 5 mV steps
=================  ==============================================================================

Gain against the channel
------------------------

{gain}

Bandwidth, loop, offset and noise
---------------------------------

The bandwidth is the -3 dB point of G(f), the phase margin that of Aol(f) beta(f). The offset is
systematic (mismatch off), sigma is the random offset's.

{model}

Linearity of the bridge sweep
-----------------------------

The model's sweep solves the two pairs' tanh, the DDA's output conductance (gmB/A1) and stage 2's
measured curve for OUT in 0.05 mV steps of the bridge over +-20 mV. "Line" is the worst deviation
from the best straight line (full scale 200 mV); "worst error" is the worst of
abs(OUT - REF - 10 Vin), as the transfer bench reads it. The channel's figures are on the transfer
bench's own 5 mV steps, so its worst error is the bench's ``worst_error_mv``.

{linearity}

Offset yield
------------

The model's projection at the offset-yield row's conditions (tt, 1.08 V, -40 and 85 C), beside 200
fixed-seed mismatch samples of the offset bench at the same conditions ({offset_command}).

{offset_yield}

Gain yield
----------

The model's sigma(G) and the share outside 9.9 to 10.1 V/V it projects, beside the 200-sample
spread of ``doc/gain_spread.rst`` (``make gain-spread`` on commit {spread_run}, schematic).

{gain_yield}
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="the model's run at the corners (signoff sim --out)")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--yield-run", type=Path, required=True,
                        help="the model's run at the offset-yield row's conditions")
    parser.add_argument("--offset-run", type=Path, required=True,
                        help="the offset bench's run with its mismatch samples")
    parser.add_argument("--yield-conditions", required=True,
                        help="the model run's folders at those conditions, with commas between")
    parser.add_argument("--sample-conditions", required=True,
                        help="the offset run's names of the same conditions, in the same order")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--offset-command", required=True)
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)

    try:
        corners = args.corners.split(",")
        conditions = args.yield_conditions.split(",")
        sample_conditions = args.sample_conditions.split(",")
        if len(conditions) != len(sample_conditions):
            raise FigureError("--yield-conditions and --sample-conditions differ in length")
        models = {c: model_figures(args.run, c) for c in corners}
        yields = {c: model_figures(args.yield_run, c) for c in conditions}
        samples = {c: offset_samples(args.offset_run, c, args.samples) for c in sample_conditions}
        parts = tables(corners, models, yields, samples, gain_spread())
        revision = commit()
    except FigureError as error:
        print(f"model table: {error}", file=sys.stderr)
        return 1
    for name, text in parts.items():
        print(f"{name.replace('_', ' ')}:\n{text}\n")
    if args.out:
        args.out.write_text(PAGE.format(command=args.command, commit=revision,
                                        offset_command=args.offset_command,
                                        spread_run=gain_spread()[0], **parts))
        print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
