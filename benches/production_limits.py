#!/usr/bin/env python3
"""Production-test page: the bench's waits and currents, and limits guard-banded from mismatch samples."""

import argparse
import math
import sys
import textwrap
from pathlib import Path

from figures import ROOT, FigureError, commit, grid, mean_sigma, read_figures, run_level

sys.path.insert(0, str(ROOT))
from model.yelta_model import ModelError, outside_ppm  # noqa: E402

# the specification's limits, and the 10 uV + 5% between the offset read at TEST and the
# normal-mode offset (row tm_agreement)
OFFSET_LIMIT_UV = 3000.0
GAIN_MIN_VV = 9.9
GAIN_MAX_VV = 10.1
IDD_MAX_UA = 200.0
AGREEMENT_UV = 10.0
AGREEMENT_SHARE = 0.05

# the tester, assumed: accuracy of each read with its own noise at READ_MS of integration, and its
# bridge common mode against VDD/2
OFFSET_ACCURACY_UV = 5.0
GAIN_ACCURACY_PCT = 0.05
IDD_ACCURACY_UA = 1.0
CM_ERROR_MV = 5.0
READ_MS = 1.0
# the largest gain slope over the common mode, doc/characterisation.rst (ss_cold)
GAIN_CM_SLOPE_PCT = 1.404
# the lower supply-current limit screens an open bias or stage 2; it is no limit of the specification
IDD_SCREEN = 0.9

# power-down: the bound on the VDD + REF draw with EN low or open (the plan's 1 uA at every corner),
# the tester's accuracy on it, and the factor over the largest reading of the corners that the
# screen allows for mismatch, which no power-down run samples
PD_MAX_NA = 1000.0
PD_ACCURACY_NA = 10.0
PD_GUARD = 2.0
# the wake: the band of row wake_us about OUT's settled value, and OUT - REF at the bridge point
WAKE_BAND_MV = 0.2
WAKE_OUT_MV = 200.0
# the power-down bench's figures, per corner
POWERDOWN = [("pd_open_na", "EN open (nA)", ".1f"), ("pd_low_na", "EN low (nA)", ".1f"),
             ("pd_low_vdd_na", "VDD, EN low (nA)", ".1f"), ("pd_low_ref_na", "REF, EN low (nA)", ".1f"),
             ("pd_en_open_mv", "EN open (mV)", ".2f"), ("pd_out_ref_mv", "OUT - REF off (mV)", ".1f"),
             ("pd_open_wait_us", "EN open wait (us)", ".2f"), ("pd_low_wait_us", "EN low wait (us)", ".2f"),
             ("pd_wake_us", "wake (us)", ".2f")]
# each power-down wait that the tester allots: the wake's is row wake_us's bound
PD_ALLOTTED_US = {"pd_open_wait_us": 100.0, "pd_low_wait_us": 50.0, "pd_wake_us": 50.0}
PD_READS = ("pd_open_na", "pd_low_na")

# (figure, heading, format) of the production bench, per corner
BENCH = [("power_wait_us", "power-up (us)", ".2f"), ("test_wait_us", "TM rise (us)", ".2f"),
         ("normal_wait_us", "TM fall (us)", ".2f"), ("point_high_wait_us", "+20 mV (us)", ".2f"),
         ("point_low_wait_us", "-20 mV (us)", ".2f"), ("test_ref_uv", "TEST - REF (uV)", ".2f"),
         ("out_ref_normal_uv", "OUT - REF (uV)", ".1f"), ("gain_vv", "gain (V/V)", ".4f"),
         ("idd_ua", "IDD power-up (uA)", ".2f"), ("idd_normal_ua", "IDD normal (uA)", ".2f"),
         ("idd_test_ua", "IDD test (uA)", ".2f")]
# each wait the tester allots, and the bench figure that it must cover at every corner
ALLOTTED_US = {"power_wait_us": 150.0, "test_wait_us": 20.0, "normal_wait_us": 20.0,
               "point_high_wait_us": 50.0, "point_low_wait_us": 50.0}


LEVELS = set()


def figure(roots, bench, folder, name):
    """The figure of bench/folder, which must be in exactly one of the runs; its level joins LEVELS."""
    found = [root / "spec" / bench / folder for root in roots if (root / "spec" / bench / folder).is_dir()]
    if len(found) != 1:
        where = ", ".join(str(root) for root in roots)
        raise FigureError(f"{bench}/{folder} is in {len(found)} of the runs {where}, not in one")
    figures = read_figures(found[0] / "run.log")
    if name not in figures:
        raise FigureError(f"{found[0] / 'run.log'}: {name} not printed")
    LEVELS.add(run_level(found[0]))
    return figures[name]


def samples(roots, bench, folder, count, name):
    values = [figure(roots, bench, f"{folder}_sample_{n}", name) for n in range(1, count + 1)]
    extra = [root for root in roots if (root / "spec" / bench / f"{folder}_sample_{count + 1}").exists()]
    if extra:
        raise FigureError(f"{extra[0]}: {bench}/{folder} holds more than {count} samples")
    return values


def fit(x, y):
    """y = a + k x by least squares, and the bound on the residual: its largest, or 3 sigma."""
    mean_x, mean_y = sum(x) / len(x), sum(y) / len(y)
    sxx = sum((u - mean_x) ** 2 for u in x)
    if sxx == 0:
        raise FigureError("the samples show no spread: the run has no mismatch")
    k = sum((u - mean_x) * (v - mean_y) for u, v in zip(x, y)) / sxx
    a = mean_y - k * mean_x
    residuals = [v - a - k * u for u, v in zip(x, y)]
    sigma = math.sqrt(sum(r * r for r in residuals) / (len(x) - 2)) if len(x) > 2 else 0.0
    return a, k, max(max(abs(r) for r in residuals), 3 * sigma)


def guard(test, extremes, process_moves):
    """Per extreme: the fit of its samples on the test condition's, the bound widened by the largest
    difference between a process's systematic move and the sampled corner's."""
    rows = {}
    for name, values in extremes.items():
        a, k, bound = fit(test, values)
        if k <= 0:
            raise FigureError(f"{name}: the samples fall as the test condition's rise")
        process = max((abs(move) for move in process_moves[name]), default=0.0)
        rows[name] = (a, k, bound, process)
    return rows


def offset_limit(rows):
    """The largest offset at the test condition that stays within the specification at every
    extreme, then the largest TEST reading that guarantees it."""
    window = OFFSET_LIMIT_UV
    for a, k, bound, process in rows.values():
        window = min(window, (OFFSET_LIMIT_UV - abs(a) - bound - process) / k)
    read = (1 - AGREEMENT_SHARE) * window - AGREEMENT_UV - OFFSET_ACCURACY_UV
    if read <= 0:
        raise FigureError("the guard band leaves no window for the offset")
    return window, read


def gain_limits(rows):
    """The gain window at the test condition that stays within the specification at every extreme,
    narrowed by the tester's error."""
    low, high = GAIN_MIN_VV, GAIN_MAX_VV
    for a, k, bound, process in rows.values():
        low = max(low, (GAIN_MIN_VV + bound + process - a) / k)
        high = min(high, (GAIN_MAX_VV - bound - process - a) / k)
    tester = 10.0 * (GAIN_ACCURACY_PCT + CM_ERROR_MV / 100.0 * GAIN_CM_SLOPE_PCT) / 100.0
    if high - low <= 2 * tester:
        raise FigureError("the guard band leaves no window for the gain")
    return low, high, tester


def process_moves(roots, bench, name, sampled, processes, test, extremes):
    """For each extreme, each process's systematic move from the test condition less the sampled
    corner's, mismatch off."""
    def move(corner, extreme):
        return (figure(roots, bench, f"{corner}_{extreme}", name)
                - figure(roots, bench, f"{corner}_{test}", name))
    return {extreme: [move(p, extreme) - move(sampled, extreme) for p in processes] for extreme in extremes}


def bench_runs(run, powerup, corners):
    """{corner: (figures, level)} of the production and power-up benches; every wait within its
    allotment."""
    runs = {}
    for corner in corners:
        figures, levels = {}, set()
        for folder in (run / "spec" / "production" / corner, powerup / "spec" / "powerup" / corner):
            figures.update(read_figures(folder / "run.log"))
            levels.add(run_level(folder))
        missing = [name for name, _, _ in BENCH if name not in figures]
        if missing:
            raise FigureError(f"{corner}: {', '.join(missing)} not printed")
        for name, allotted in ALLOTTED_US.items():
            if figures[name] > allotted:
                raise FigureError(f"{corner}: {name} = {figures[name]} exceeds the {allotted} us allotted")
        runs[corner] = (figures, " and ".join(sorted(levels)))
    return runs


def powerdown_runs(run, corners, allotted=True):
    """{corner: (figures, level)} of the power-down bench; every wait within its allotment, unless
    allotted is False (a planted fault, whose waits the screen judges)."""
    runs = {}
    for corner in corners:
        folder = run / "spec" / "production_powerdown" / corner
        figures = read_figures(folder / "run.log")
        missing = [name for name, _, _ in POWERDOWN if name not in figures]
        if missing:
            raise FigureError(f"{folder / 'run.log'}: {', '.join(missing)} not printed")
        for name, wait in PD_ALLOTTED_US.items():
            if allotted and figures[name] > wait:
                raise FigureError(f"{corner}: {name} = {figures[name]} exceeds the {wait} us allotted")
        runs[corner] = (figures, run_level(folder))
    return runs


def powerdown_limit(runs):
    """The power-down screen's high limit: the lesser of the bound less the tester's accuracy and
    PD_GUARD times the largest reading, EN open or low, over the corners; with that reading and its
    corner."""
    worst, where = max((runs[c][0][name], c) for c in runs for name in PD_READS)
    return min(PD_MAX_NA - PD_ACCURACY_NA, PD_GUARD * worst), worst, where


def wake_limit():
    """OUT - REF after the wake's wait less the first point's reading: the wake row's band, and the
    tester's accuracy on each of the two reads."""
    return WAKE_BAND_MV + 2 * GAIN_ACCURACY_PCT / 100.0 * WAKE_OUT_MV


def screen(figures, high):
    """(read, reading, limit, passes) for each read of the power-down screen."""
    rows = [(f"EN {name.split('_')[1]}, VDD + REF (nA)", figures[name], high, figures[name] <= high)
            for name in PD_READS]
    allotted = PD_ALLOTTED_US["pd_wake_us"]
    rows.append(("wake, OUT within its band (us)", figures["pd_wake_us"], allotted,
                 figures["pd_wake_us"] <= allotted))
    return rows


def fault_run(spec):
    """The planted fault's name and its power-down run at the test condition, from NAME=RUN."""
    name, sep, run = spec.partition("=")
    if not sep or not name or not run:
        raise FigureError(f"--fault {spec}: give NAME=RUN")
    return name, Path(run)


def limits(roots, args):
    extremes = args.extremes.split(",")
    processes = args.processes.split(",") if args.processes else []
    result = {}
    for bench, name in (("offset_sweep", "vos_uv"), ("transfer", "gain_vv")):
        test = samples(roots, bench, f"{args.sampled}_{args.test}", args.samples, name)
        at_extremes = {e: samples(roots, bench, f"{args.sampled}_{e}", args.samples, name) for e in extremes}
        moves = process_moves(roots, bench, name, args.sampled, processes, args.test, extremes)
        result[bench] = (test, guard(test, at_extremes, moves))
    idd = samples(roots, "supply", f"{args.sampled}_{args.test}", args.samples, "idd_ua")
    return result, idd


def page(runs, result, idd, args, revision, pd_runs, fault):
    offset_test, offset_rows = result["offset_sweep"]
    gain_test, gain_rows = result["transfer"]
    window, read = offset_limit(offset_rows)
    low, high, tester = gain_limits(gain_rows)
    idd_low, idd_high = IDD_SCREEN * min(idd), IDD_MAX_UA - IDD_ACCURACY_UA
    offset_mean, offset_sigma = mean_sigma(offset_test)
    gain_mean, gain_sigma = mean_sigma(gain_test)
    idd_mean, idd_sigma = mean_sigma(idd)
    n = args.samples
    gain_low, gain_high = low + tester, high - tester
    outside = sum(not gain_low <= g <= gain_high for g in gain_test)
    rejected = 1e-6 * outside_ppm(gain_mean, gain_sigma, gain_low, gain_high)

    worst = {name: max(runs[c][0][name] for c in runs) for name in ALLOTTED_US}
    pd_high, pd_worst, pd_where = powerdown_limit(pd_runs)
    pd_worst_wait = {name: max(pd_runs[c][0][name] for c in pd_runs) for name in PD_ALLOTTED_US}
    wake_mv = wake_limit()
    test_corner = args.sampled
    if test_corner not in pd_runs:
        raise FigureError(f"the power-down run holds no {test_corner}, the test condition's corner")
    failed = [read for read, _, _, passes in screen(pd_runs[test_corner][0], pd_high) if not passes]
    if failed:
        raise FigureError(f"{test_corner}, the test condition, fails the power-down screen: {', '.join(failed)}")
    fault_name, fault_figures, fault_level = fault
    fault_rows = screen(fault_figures, pd_high)
    if all(passes for _, _, _, passes in fault_rows):
        raise FigureError(f"the planted fault {fault_name} passes the power-down screen")
    fault_table = grid(["read", "reading", "limit", "verdict"],
                       [[read, f"{value:.1f}", f"{limit:.1f}", "pass" if passes else "fail"]
                        for read, value, limit, passes in fault_rows])
    good = pd_runs[test_corner][0]
    fault_text = (f"With EN low the fault's VDD pin draws {fault_figures['pd_low_vdd_na']:.1f} nA, its REF pin "
                  f"draws {fault_figures['pd_low_ref_na']:.1f} nA and OUT - REF rests at "
                  f"{fault_figures['pd_out_ref_mv']:.1f} mV; a good part at {test_corner} reads "
                  f"{good['pd_low_vdd_na']:.1f} nA, {good['pd_low_ref_na']:.1f} nA and {good['pd_out_ref_mv']:.1f} mV.")
    over = [c for c in pd_runs if max(pd_runs[c][0][name] for name in PD_READS) > PD_MAX_NA]
    if over:
        over_text = (f"At {', '.join(over)} the bench reads over the bound of {PD_MAX_NA:.0f} nA, so there the "
                     f"bound, less the tester's {PD_ACCURACY_NA:g} nA, sets the limit.")
    else:
        over_text = f"Every corner reads within the bound of {PD_MAX_NA:.0f} nA."
    governs = ("the bound less the tester's accuracy" if pd_high < PD_GUARD * pd_worst
               else f"{PD_GUARD:g} times the largest reading")
    pd_table = grid(["corner"] + [heading for _, heading, _ in POWERDOWN] + ["level"],
                    [[c] + [format(figures[name], spec) for name, _, spec in POWERDOWN] + [level]
                     for c, (figures, level) in pd_runs.items()])
    gaps = {c: abs(f["test_ref_uv"] - f["out_ref_normal_uv"] / f["gain_vv"]) for c, (f, _) in runs.items()}
    agreement, agreement_tt = max(gaps.values()), gaps.get(args.sampled, max(gaps.values()))
    reads = 8
    total_us = sum(ALLOTTED_US.values()) + sum(PD_ALLOTTED_US.values()) + reads * 1000 * READ_MS
    def step(name, en, tm, bridge, read, wait):
        allotted = ALLOTTED_US.get(wait, PD_ALLOTTED_US.get(wait))
        bench_worst = worst[wait] if wait in worst else pd_worst_wait[wait]
        return [name, en, tm, bridge, read, f"{allotted:.0f}", f"{bench_worst:.2f}"]
    sequence = grid(["step", "EN", "TM", "bridge", "read", "wait before the read (us)", "worst of the bench (us)"], [
        step("1 power up", "VDD", "0", "balanced", "IDD", "power_wait_us"),
        step("2 test mode", "VDD", "VDD", "balanced", "TEST - REF, IDD", "test_wait_us"),
        step("3 normal mode", "VDD", "0", "balanced", "none", "normal_wait_us"),
        step("4 first point", "VDD", "0", "+20 mV", "OUT - REF", "point_high_wait_us"),
        step("5 second point", "VDD", "0", "-20 mV", "OUT - REF", "point_low_wait_us"),
        step("6 EN open", "open", "0", "+20 mV", "IDD + IREF", "pd_open_wait_us"),
        step("7 EN low", "0", "0", "+20 mV", "IDD + IREF", "pd_low_wait_us"),
        step("8 wake", "VDD", "0", "+20 mV", "OUT - REF", "pd_wake_us")])
    limit_table = grid(["test", "low", "high", "unit", "from"], [
        ["IDD, normal and test mode", f"{idd_low:.1f}", f"{idd_high:.1f}", "uA",
         "200 uA of the specification less the tester's 1 uA (high), a screen (low)"],
        ["TEST - REF", f"{-read:.0f}", f"{read:.0f}", "uV", "offset within 3 mV at every extreme"],
        ["gain, (OUT(+20) - OUT(-20)) / 40 mV", f"{gain_low:.4f}", f"{gain_high:.4f}", "V/V",
         "gain within 9.9 to 10.1 V/V at every extreme"],
        ["IDD + IREF, EN open and EN low", "none", f"{pd_high:.0f}", "nA",
         f"the lesser of {PD_MAX_NA:.0f} nA less the tester's {PD_ACCURACY_NA:g} nA and {PD_GUARD:g} times the corners' largest"],
        ["OUT - REF after the wake, less step 4's", f"{-wake_mv:.1f}", f"{wake_mv:.1f}", "mV",
         f"the wake row's {WAKE_BAND_MV:g} mV band and the tester's two reads"]])
    def rows_table(rows, unit, spec, centre, at):
        return grid(["extreme", f"move at {at} ({unit})", "k", f"residual ({unit})", f"process ({unit})"],
                    [[e, format(a + (k - 1) * centre, spec), f"{k:.4f}", format(bound, spec),
                      format(process, spec)] for e, (a, k, bound, process) in rows.items()])
    bench = grid(["corner"] + [heading for _, heading, _ in BENCH] + ["level"],
                 [[c] + [format(figures[name], spec) for name, _, spec in BENCH] + [level]
                  for c, (figures, level) in runs.items()])
    levels = sorted({level for _, level in runs.values()})
    pd_levels = sorted({level for _, level in pd_runs.values()})
    processes = ", ".join(args.processes.split(",")) if args.processes else "no other corner"
    commands = "\n".join(f"- ``{command}``" for command in args.command)

    return f""".. generated by benches/production_limits.py from the runs of make production-test; edit the
   generator, not the page

Production test
===============

Each part is tested once, at 1.2 V and 27 C, with the surroundings of the benches: the bridge
driven through 2.5 kohm on each input at a common mode of VDD/2, REF at VDD/2 through 50 ohm, 5 uA
into IBIAS, 2 pF on OUT, the tester's 1 Gohm and at most 10 pF on TEST, and TM and EN driven
through 1 kohm with 10 ns edges. The limits below hold every part that passes within the
specification's offset and gain over the whole range of supply (1.08 to 1.32 V) and temperature
(-40 to 85 C), and screen power-down and the wake from it.

This page is generated by ``benches/production_limits.py`` on commit {revision} from the runs
(all made by ``make production-test``):

{commands}

A run's level is read from its ``cells.spice``, leaf by leaf: extracted where it holds the
extraction of all four leaves (core, bias, divider and test mode: Magic's, with the parallel fingers
of every device merged by ``make merged``), schematic where it holds none of them, and otherwise the
leaves of each. The production and power-up benches' figures are
{" and ".join(levels)}, the power-down bench's {" and ".join(pd_levels)}. The mismatch runs ({n}
fixed-seed samples at each condition, a sample keeping its mismatch from one condition to the next)
and the process runs (mismatch off) are {" and ".join(sorted(LEVELS))}.

Sequence
--------

{sequence}

The waits come from two benches. ``benches/powerup.sp`` ramps the supply, the bridge's supply and
REF from 0 in 10 us and times, from the end of the ramp, the supply current into a band of 0.1 uA
and OUT - REF into 10 uV (1 uV at the input) about their final values. The bias filter's 50 kohm
into the gates of every tail and sink sets this wait. ``benches/production.sp`` starts settled, as
the part is once that wait is over, and times each later wait from the edge that starts it. After TM
rises TEST - REF must come within 1 uV of its final value, a tenth of the 10 uV that the reading may
differ from the normal-mode offset. After TM falls OUT - REF must come within 10 uV, and at each
bridge point within 20 uV, 0.01% of the 400 mV between the points. Every read is taken against the
tester's REF source. Both benches check that each band still holds at the end of its step. The
tester's allotment for step 2 is the limit of the project row ``production_settle`` (20 us), which
``signoff run`` holds at every locked corner. Steps 6 to 8 come from
``benches/production_powerdown.sp`` (section Power-down). The benches' figures per corner:

{bench}

With a {READ_MS:g} ms integration for each of the {reads} reads (IDD twice, TEST - REF, OUT - REF at
both points and after the wake, and IDD + IREF twice) the test takes {total_us / 1000:.2f} ms a part,
almost all of it in the reads.

Limits
------

{limit_table}

A part fails when a read lies outside its limits. The supply current is read in both modes against
the same limits. Its high limit is the specification's at the typical condition, which is the test
condition. The low limit, {IDD_SCREEN:.0%} of the least of the {n} samples ({min(idd):.2f} uA),
screens an open bias or stage 2; the specification sets none. Over the samples IDD reads
{idd_mean:.2f} uA with a sigma of {idd_sigma:.3f} uA. The samples come from the supply bench, which
reads 35 to 39 us after its 1 us ramp, before the bias filter has settled, so they lie a little above
the settled current that the power-up bench reads.

IDD + IREF, read with EN open and with EN low, is screened against one high limit, {pd_high:.0f} nA:
{governs} sets it. The largest reading of the corners is {pd_worst:.1f} nA at {pd_where}; the tester
reads at 1.2 V and 27 C, where a part of any process draws less than the fastest process at its
highest temperature and supply, and the factor {PD_GUARD:g} leaves room for mismatch, which no
power-down run samples. {over_text} The specification sets no lower limit: a part that draws less in
power-down is no worse. After EN rises the tester waits the allotted {PD_ALLOTTED_US["pd_wake_us"]:.0f}
us, the bound of the project row ``wake_us``, and reads OUT - REF against its reading of step 4 at
the same bridge point: the limit, {wake_mv:.1f} mV either way, is the row's {WAKE_BAND_MV:g} mV band
and {GAIN_ACCURACY_PCT:g}% of the {WAKE_OUT_MV:.0f} mV reading on each of the two reads.

Offset
------

The tester reads TEST - REF, which differs from the part's normal-mode offset by at most 10 uV plus
5% of it (row ``tm_agreement``, on 800 samples at the extremes of supply and temperature). The
row's conditions do not include the test condition, so the production bench checks it without
mismatch, and TEST - REF lies within {agreement:.2f} uV of (OUT - REF) / G at balance at every corner,
{agreement_tt:.2f} uV at tt (1.2 V, 27 C). Each
extreme's offset is fitted on the test condition's over the samples as a + k Vos, and the table
gives a, the fit's move from the test condition at a zero offset. The residual is
the larger of its largest value and 3 sigma, and the process term is the largest difference between
the systematic move of the processes of {processes} (mismatch off, from the test condition to the
extreme) and that of the sampled {args.sampled}. The offset at the test condition may then reach
{window:.0f} uV, the least of (3000 - abs(a) - residual - process) / k. The reading's limit takes off
the agreement and the tester's {OFFSET_ACCURACY_UV:g} uV, so 0.95 x {window:.0f} - 10 - {OFFSET_ACCURACY_UV:g}
gives {read:.0f} uV.

{rows_table(offset_rows, "uV", ".1f", 0.0, "0 uV")}

At the test condition the {n} samples read a mean of {offset_mean:.1f} uV and a sigma of
{offset_sigma:.1f} uV, so the limit lies {read / offset_sigma:.1f} sigma out. The model's random
offset at tt is 321.8 uV a sigma (``make model`` on commit b92c437, ``doc/model.rst``, extracted
core). The offset test screens gross faults only: untrimmed mismatch does not reach the limit.

Gain
----

The gain is the chord of OUT, read against the tester's REF source, between the bridge points +20
and -20 mV, as the transfer bench reads it. Each extreme's gain is fitted on the test condition's as for the offset, and the table
gives the fit's move at 10 V/V, a + (k - 1) 10 V/V. A k above 1 means that a part's deviation from
the mean grows at that extreme, which fits the tails' threshold mismatch, a larger current ratio
where their gm/Id is higher (cold). The window at
the test condition, {low:.4f} to {high:.4f} V/V, is the widest whose every gain stays within 9.9 to
10.1 V/V at every extreme after the residual and the process term. The tester takes
{tester:.4f} V/V off each side: {GAIN_ACCURACY_PCT:g}% of accuracy, and {CM_ERROR_MV:g} mV of bridge
common mode against VDD/2 times the largest gain slope of ``doc/characterisation.rst``
({GAIN_CM_SLOPE_PCT:g}% per 100 mV, ss_cold).

{rows_table(gain_rows, "V/V", ".4f", 10.0, "10 V/V")}

At the test condition the {n} samples read a mean of {gain_mean:.4f} V/V and a sigma of
{gain_sigma:.4f} V/V, from {min(gain_test):.4f} to {max(gain_test):.4f} V/V, and {outside} of them
lie outside the limits. The low limit lies {(gain_mean - gain_low) / gain_sigma:.1f} sigma under the
mean and the high limit {(gain_high - gain_mean) / gain_sigma:.1f} sigma over it, so a normal spread
of that mean and sigma rejects {100 * rejected:.2f}% of the parts. The model's sigma(G)
at tt is 0.0168 V/V (``make model`` on commit b92c437), and ``doc/gain_spread.rst`` has 0.0176 V/V
over 200 samples at tt (``make gain-spread`` on commit e661b09, schematic).

Power-down
----------

``benches/production_powerdown.sp`` starts settled and enabled with the bridge at +20 mV, as at step
4. The tester then leaves EN open, so that only the pin's weak pull-down can power the part down
from VDD (a part without it stays on and draws its full IDD); 150 us later it drives EN to 0 through
1 kohm, and 150 us after that to VDD. The read is the VDD pin's current plus what the part draws
from the tester's REF source, the chip's REF buffer, which stays on for its other users. Current
that the part pushes back into REF came from VDD and is counted there, so it takes nothing off the
sum: OUT pulled up in power-down sends VDD's current through the divider into REF, and a plain sum
of the two pins would cancel it. Each read's wait is the last time the reading leaves 1 nA (a tenth
of the tester's {PD_ACCURACY_NA:g} nA) about its value over the last 10 us of its phase, and the wake
is the last time OUT - REF leaves the wake row's {WAKE_BAND_MV:g} mV band about its reading before EN
fell. The bench checks that each band still holds at the end of its phase. Its figures per corner
(EN open (mV) is the pin's level while open, OUT - REF off is OUT's rest with EN low):

{pd_table}

The planted fault ``{fault_name}`` (``tests/faults/{fault_name}.patch``, applied by ``make
production-fault`` to a copy of the tree, never to the product) is read by the same bench at the test
condition (tt, 1.2 V, 27 C, {fault_level}). Against the limits above:

{fault_table}

{fault_text}

The tester
----------

The limits assume a tester that reads TEST - REF within {OFFSET_ACCURACY_UV:g} uV, IDD within
{IDD_ACCURACY_UA:g} uA, IDD + IREF in power-down within {PD_ACCURACY_NA:g} nA and the gain (and OUT -
REF) within {GAIN_ACCURACY_PCT:g}%, each with its own noise over a
{READ_MS:g} ms integration, and sets the bridge's common mode within {CM_ERROR_MV:g} mV of VDD/2.
These figures are assumptions, not measurements; a tester that does worse narrows the limits by the
difference.
"""


def reflow(text):
    """Each plain paragraph refilled to 100 columns; tables, lists, headings and comments kept."""
    blocks = []
    for block in text.strip("\n").split("\n\n"):
        lines = block.split("\n")
        plain = not any(line.startswith(("=", "-", "..", " ")) or set(line) <= {"=", "-"} for line in lines)
        blocks.append(textwrap.fill(" ".join(lines), 100, break_on_hyphens=False) if plain else block)
    return "\n\n".join(blocks) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("production_run", type=Path, help="the production bench at the corners")
    parser.add_argument("--powerup", type=Path, required=True, help="the power-up bench at the same corners")
    parser.add_argument("--powerdown", type=Path, required=True,
                        help="the production power-down bench at the same corners")
    parser.add_argument("--fault", required=True,
                        help="NAME=RUN: a planted fault's power-down run at the test condition's corner")
    parser.add_argument("runs", type=Path, nargs="+", help="the mismatch and process runs")
    parser.add_argument("--corners", required=True, help="the production bench's corners")
    parser.add_argument("--sampled", required=True, help="the corner of the mismatch samples")
    parser.add_argument("--test", required=True, help="the test condition's folder suffix")
    parser.add_argument("--extremes", required=True, help="the extremes' folder suffixes, with commas")
    parser.add_argument("--processes", default="", help="corners whose systematic moves widen the guard")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--command", action="append", required=True, help="a command that made a run")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        if args.samples < 3:
            raise FigureError("a fit with a residual needs at least 3 samples")
        runs = bench_runs(args.production_run, args.powerup, args.corners.split(","))
        pd_runs = powerdown_runs(args.powerdown, args.corners.split(","))
        fault_name, fault_root = fault_run(args.fault)
        fault = (fault_name, *powerdown_runs(fault_root, [args.sampled], allotted=False)[args.sampled])
        LEVELS.clear()
        result, idd = limits(args.runs, args)
        text = page(runs, result, idd, args, commit(), pd_runs, fault)
    except (FigureError, ModelError, OSError) as error:
        print(f"production_limits: {error}", file=sys.stderr)
        return 1

    args.out.write_text(reflow(text))
    print(f"{len(runs)} corners and {args.samples} samples; wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
