#!/usr/bin/env python3
"""Page of the chopped channel's transient over fixed-seed mismatch samples, beside the DC method."""

import argparse
import sys
import tomllib
from pathlib import Path

from figures import ROOT, FigureError, commit, complete, grid, mean_sigma, read_figures, sample_figures

CONFIG = ROOT / "signoff" / "chop.toml"
CHANNEL, DC, DC_CHECK = "chop_channel", "chop_residual", "chop_dc_check"
# the channel bench's figures: its own and the whole-period averages of each level's second period
CHANNEL_FIGURES = ["settled_error_mv", "gain_vv", "ripple_mv", "idd_ua",
                   "out_pos2_mv", "out_neg2_mv", "in_pos2_mv", "in_neg2_mv"]
PAIRING = ["devices", "differing", "channel_only", "dc_only", "phase2_differing", "other_seed_differing"]
# the page's columns: (key, title, format, worst); worst is max (the largest), abs (the largest
# magnitude) or gain (the farthest from 10 V/V)
COLUMNS = [("settled_error_mv", "settled error (mV)", ".3f", "max"),
           ("gain_vv", "gain (V/V)", ".4f", "gain"),
           ("ripple_mv", "ripple (mV)", ".2f", "max"),
           ("vos_uv", "input offset, transient (uV)", ".1f", "abs"),
           ("residual_uv", "residual, DC method (uV)", ".1f", "abs"),
           ("difference_uv", "transient - DC (uV)", ".1f", "abs"),
           ("idd_ua", "supply current (uA)", ".1f", "max")]


def channel_figures(figures):
    """The page's figures of one channel run. The input offset Vos, by OUT - REF = G (Vin + Vos),
    from each level's second period, the periods that give the gain: the mean of OUT - REF over
    the two levels over the gain, less the mean input."""
    out = (figures["out_pos2_mv"] + figures["out_neg2_mv"]) / 2
    vin = (figures["in_pos2_mv"] + figures["in_neg2_mv"]) / 2
    found = {name: figures[name] for name in ("settled_error_mv", "gain_vv", "ripple_mv", "idd_ua")}
    found["vos_uv"] = 1000 * (out / figures["gain_vv"] - vin)
    return found


def channel_runs(run, samples):
    """The page's figures of each seed, 1 to samples, and of the run without mismatch."""
    folder = run / "spec" / CHANNEL
    seeds = sample_figures(folder, "tt", samples, CHANNEL_FIGURES)
    for k in range(1, samples + 1):
        complete(folder / f"tt_sample_{k}" / "run.log")
    log = folder / "tt" / "run.log"
    plain = read_figures(log)
    if missing := [name for name in CHANNEL_FIGURES if name not in plain]:
        raise FigureError(f"{log} holds no {', '.join(missing)}")
    complete(log)
    seeds = [channel_figures(figures) for figures in seeds]
    if len({(seed["gain_vv"], seed["vos_uv"]) for seed in seeds}) == 1:
        raise FigureError(f"every seed in {folder} gave the same gain and offset, so no mismatch acted")
    return seeds, channel_figures(plain)


def dc_runs(run, samples):
    """The DC method's residual of each seed, 1 to samples."""
    folder = run / "spec" / DC
    found = sample_figures(folder, "tt", samples, ["residual_uv"])
    for k in range(1, samples + 1):
        complete(folder / f"tt_sample_{k}" / "run.log")
    return [figures["residual_uv"] for figures in found]


def dc_check(run):
    """The DC check without mismatch: the DC method's residual, the transient's offset with the
    bridge balanced, and their difference."""
    log = run / "spec" / DC_CHECK / "tt" / "command.log"
    figures = read_figures(log)
    if missing := [name for name in ("dc_uv", "tran_uv", "diff_uv") if name not in figures]:
        raise FigureError(f"{log} holds no {', '.join(missing)}")
    errors = [line for line in log.read_text(errors="replace").splitlines()
              if line.lower().lstrip().startswith("error")]
    if errors:
        raise FigureError(f"{log}: {errors[0].strip()}")
    return figures


def pairing(log, samples):
    """Check that the pairing log shows, for each seed, that both decks draw the same mismatch
    (benches/chop_seeds_pairing.py); returns its figures of seed 1."""
    figures = read_figures(log)
    for k in range(1, samples + 1):
        if missing := [f"seed{k}_{name}" for name in PAIRING if f"seed{k}_{name}" not in figures]:
            raise FigureError(f"{log} holds no {', '.join(missing)}")
        unpaired = [name for name in PAIRING[1:-1] if figures[f"seed{k}_{name}"] != 0]
        if unpaired or figures[f"seed{k}_devices"] < 1:
            raise FigureError(f"{log}: seed {k}'s decks do not draw the same mismatch "
                              f"({', '.join(f'seed{k}_{name}' for name in unpaired) or 'no device'}); "
                              f"the page pairs the DC method's residual with a seed only where they do")
        if figures[f"seed{k}_other_seed_differing"] < 1:
            raise FigureError(f"{log}: seed {k} against another seed differs in no device, so the "
                              f"comparison tells no seeds apart")
    if f"seed{samples + 1}_devices" in figures:
        raise FigureError(f"{log} holds more than {samples} seeds")
    if figures.get("paired_seeds") != samples:
        raise FigureError(f"{log} holds no paired_seeds = {samples}: it is cut short or pairs fewer")
    return {name: figures[f"seed1_{name}"] for name in PAIRING}


def limits(config=CONFIG):
    """{figure: (row, min, max)} of the channel bench's rows in the configuration."""
    rows = tomllib.loads(config.read_text())["spec"]
    found = {}
    for row in rows:
        bench, _, figure = row["figure"].partition(".")
        if bench == CHANNEL and not row.get("stretch"):
            found[figure] = (row["name"], row.get("min"), row.get("max"))
    return found


def worst(values, kind):
    if kind == "max":
        return max(values)
    if kind == "abs":
        return max(values, key=abs)
    return max(values, key=lambda value: abs(value - 10))


def summary(seeds):
    """{column: (worst, mean, sigma)} over the seeds."""
    found = {}
    for key, _, _, kind in COLUMNS:
        values = [seed[key] for seed in seeds]
        found[key] = (worst(values, kind), *mean_sigma(values))
    return found


def limit_text(limit):
    if limit is None:
        return ""
    _, low, high = limit
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at most {high:g}" if high is not None else f"at least {low:g}"


def within(value, limit):
    _, low, high = limit
    return (low is None or value >= low) and (high is None or value <= high)


def page(seeds, plain, check, paired, rows, samples, command, revision):
    def cells(figures):
        return [format(figures[key], form) if key in figures else "" for key, _, form, _ in COLUMNS]

    stats = summary(seeds)
    lines = [[str(k)] + cells(seed) for k, seed in enumerate(seeds, 1)]
    lines.append(["none"] + cells(plain))
    for index, word in enumerate(("worst", "mean", "sigma")):
        lines.append([word] + [format(stats[key][index], form) for key, _, form, _ in COLUMNS])
    lines.append(["limit"] + [limit_text(rows.get(key)) for key, *_ in COLUMNS])
    held = [key for key in ("settled_error_mv", "gain_vv", "idd_ua")
            if all(within(seed[key], rows[key]) for seed in seeds)]
    missed = [f"``{rows[key][0]}``" for key in ("settled_error_mv", "gain_vv", "idd_ua") if key not in held]
    verdict = (f"Every seed is within the limits of the rows ``{rows['settled_error_mv'][0]}``, "
               f"``{rows['gain_vv'][0]}`` and\n``{rows['idd_ua'][0]}`` (the limit line, from "
               f"``signoff/chop.toml``), which judge the run without mismatch."
               if not missed else
               f"Some seeds miss the limits of {', '.join(missed)} (the limit line, from\n"
               f"``signoff/chop.toml``), which judge the run without mismatch.")
    levels = plain["vos_uv"] - check["tran_uv"]
    difference = stats["difference_uv"]
    return f"""Chopped channel over mismatch: transient seeds
==============================================

This page is generated by ``benches/chop_seeds_table.py`` from the run ``{command}`` on commit
{revision}. Edit the generator, not the page.

The run, at tt on the schematic, one ngspice thread a run: the bench ``{CHANNEL}`` of
``signoff/chop.toml`` (``benches/chop_channel.sp``) over the fixed-seed mismatch samples 1 to
{samples}, and once without mismatch; the bench ``{DC}`` (``benches/chop_residual.sp``, the DC method
of the row ``residual``) over the same {samples} seeds; the bench ``{DC_CHECK}`` once without mismatch;
and ``benches/chop_seeds_pairing.py`` on the decks of the first two. Not run here: the other
corners, CLK at other than 1 MHz, and more seeds.

The channel bench powers the chopped channel up with CLK at 1 MHz (a chop period of 64 us), steps
the bridge to +20 mV and then to -20 mV, and averages OUT - REF over whole chop periods, from one
rising edge of PHASE to the next, as the converter does: two periods at each level, from 20 us after
its step. The sequencer's gate netlist acts through d_cosim; the drivers and switches are
transistors. Per seed:

- settled error: the largest abs(OUT - REF - 10 Vin) of the four periods' averages;
- gain: (OUT+ - OUT-) / (Vin+ - Vin-), from each level's second period;
- ripple: the largest of the four periods' peak-to-peak of OUT;
- input offset, transient: Vos in OUT - REF = G (Vin + Vos), from the same two periods as the gain:
  the mean of OUT - REF over the two levels, over the gain, less the mean of Vin over them. The
  bench prints those averages to six digits, so the offset reads to about 0.1 uV;
- residual, DC method: the same seed's figure of the bench ``{DC}``, the input offsets with the
  phase held at each level in DC runs, averaged over the two phases;
- supply current: the VDD pin's current plus the 5 uA into IBIAS, the mean over the four periods.

Seed k is signoff's sample k, ngspice's ``.option seed=k``, so the {samples} seeds here are the first
{samples} samples of the row ``residual``. The line "none" is the run without mismatch, its DC figure that of
the DC check. Worst is the largest value, for the gain the farthest from 10 V/V and for the offsets
the largest in magnitude; sigma is the sample standard deviation over the {samples} seeds.

{grid(["seed"] + [title for _, title, _, _ in COLUMNS], lines)}

{verdict}

{samples} samples bound no 3-sigma figure: the mean and sigma above are estimates from {samples} values
alone, and neither the worst seed nor a mean +- 3 sigma of them says where 3 sigma of the parts
lie. The row ``residual`` judges the DC method's mean +- 3 sigma over its own samples.

The two decks draw the same mismatch for each seed
--------------------------------------------------

The kit's mismatch models draw their parameters with agauss and gauss from ngspice's one
generator, seeded by ``.option seed``, as ngspice expands the netlist device by device; two decks
draw alike only where both expand the same devices in the same order. ``benches/chop_seeds_pairing.py``
loads each seed's deck of both benches from the run, as signoff wrote it, with its ``.control``
block replaced by ``listing e``, and compares the expanded parameters of every device that holds a
drawn one: w, l, delvto and factuo of each MOS device, nsmm_rsh, nsmm_w and nsmm_l of each
resistor, scale of each MIM capacitor. For every seed all {paired["devices"]:.0f} such devices of the
two decks carry the same parameters to the last printed digit, neither deck holds such a device
that the other lacks (the channel's sequencer acts through d_cosim and draws nothing), and the DC
deck after its own ``alterparam`` and ``reset`` (its second phase) carries the same as before
them. Against the next seed's DC deck, {paired["other_seed_differing"]:.0f} of the {paired["devices"]:.0f} devices of seed 1's
channel deck differ, so the comparison tells seeds apart.

The transient against the DC method
-----------------------------------

Over the seeds, transient - DC has a mean of {difference[1]:.1f} uV and a sigma of {difference[2]:.2f} uV,
against a sigma of {stats["residual_uv"][2]:.1f} uV of the DC residual itself: from seed to seed the two
methods move together, and what separates them is a fixed part, which the runs without mismatch
split in two. There the DC method reads {check["dc_uv"]:.1f} uV and the transient with the bridge
balanced (the DC check) {check["tran_uv"]:.1f} uV: the running chopper adds {check["diff_uv"]:.1f} uV there, what the
row ``dc_check`` judges (the chopper's edges, which no DC run holds). The transient read from the
+-20 mV levels, as above, reads {plain["vos_uv"]:.1f} uV; the levels less the balanced transient make
{levels:.1f} uV: the even-order part of the channel's transfer over +-20 mV, with any change of the
edges' share between a balanced bridge and +-20 mV, which this run does not separate. The DC
method reads the offset at the null alone.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help=f"signoff sim's folder of {CHANNEL}")
    parser.add_argument("--dc-run", type=Path, required=True, help=f"signoff sim's folder of {DC}")
    parser.add_argument("--dc-check-run", type=Path, required=True, help=f"signoff sim's folder of {DC_CHECK}")
    parser.add_argument("--pairing", type=Path, required=True, help="the output of benches/chop_seeds_pairing.py")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples must be 2 or more")
    try:
        seeds, plain = channel_runs(args.run, args.samples)
        for seed, residual in zip(seeds, dc_runs(args.dc_run, args.samples)):
            seed["residual_uv"] = residual
            seed["difference_uv"] = seed["vos_uv"] - residual
        check = dc_check(args.dc_check_run)
        plain["residual_uv"] = check["dc_uv"]
        plain["difference_uv"] = plain["vos_uv"] - check["dc_uv"]
        paired = pairing(args.pairing, args.samples)
        rows = limits()
        if missing := [key for key in ("settled_error_mv", "gain_vv", "idd_ua") if key not in rows]:
            raise FigureError(f"{CONFIG} holds no row of {CHANNEL}.{', '.join(missing)}")
        text = page(seeds, plain, check, paired, rows, args.samples, args.command, commit())
    except (FigureError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"chop_seeds_table: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
