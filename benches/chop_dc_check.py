#!/usr/bin/env python3
"""The DC check of the chopped channel: the DC method's held-phase mean against the chopper running.

The command of bench chop_dc_check, at one corner with no mismatch. It runs two decks on the same
netlist ($SIGNOFF_NETLIST) and models ($SIGNOFF_HEADER), each in its own ngspice run:
benches/chop_residual.sp, the residual row's DC method itself (the input offset with the phase
held at each level, and their mean), and benches/chop_dc_check.sp, a transient with the sequencer
through d_cosim and the bridge balanced, OUT - REF and the input averaged over two whole chop
periods. The transient's figure is OUT - REF over the DC method's gain, less the input, so both
are input offsets by the definition OUT - REF = G (Vin + Vos). Prints each and their difference.

A deck that runs d_cosim gets one analysis in an ngspice run, so the two can't share one. The
d_cosim model's .vvp is linked into the run's folder under a lower-case name, as ngspice lowers
the case of the path in sim_args.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DC_DECK = ROOT / "benches/chop_residual.sp"
TRAN_DECK = ROOT / "benches/chop_dc_check.sp"
VVP = ROOT / "build/sequencer/yelta_sequencer.vvp"
VVP_LINK = "sequencer.vvp"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CheckError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise CheckError(f"{name} is not set; run through signoff sim or signoff run")
    return value


def body(deck):
    """The deck less its title line and .end, with $ROOT's .vvp taken from the run's own folder."""
    lines = deck.read_text().rstrip().split("\n")
    if lines[-1].strip().lower() != ".end":
        raise CheckError(f"{deck} does not end with .end")
    text = "\n".join(lines[1:-1])
    text = text.replace(f"$ROOT/{VVP.relative_to(ROOT)}", f"./{VVP_LINK}")
    if "$ROOT" in text:
        raise CheckError(f"{deck} names $ROOT other than for {VVP.relative_to(ROOT)}")
    return text


def run(work, header, netlist, name, deck):
    path = work / f"{name}.sp"
    # the header last, as signoff puts the corner's parameters after a deck's own defaults
    path.write_text(f"yelta_chop DC check: {name}\n{body(deck)}\n.include {netlist}\n.include {header}\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=work, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (work / f"{name}.log").write_text(text)
    errors = re.findall(r"^.*(?:\berror\b|timestep too small|simulation\(s\) aborted).*$", text, re.M | re.I)
    if result.returncode != 0 or errors:
        raise CheckError(f"ngspice failed on {path} (exit {result.returncode}"
                         + (f", {errors[0].strip()}" if errors else "") + f"), see {work / name}.log")
    return text


def figure(text, name, where):
    values = re.findall(rf"(?m)^{name}\s*=\s*({NUMBER})\s*$", text)
    if len(values) != 1:
        raise CheckError(f"{where}: {name} is printed {len(values)} times, not once as a number")
    return float(values[0])


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    work = Path(environment("SIGNOFF_DIR"))
    if os.environ.get("SIGNOFF_SEED"):
        raise CheckError("the DC check runs without mismatch; give its row no samples")
    if not VVP.is_file():
        raise CheckError(f"{VVP} is missing: make sequencer")
    link = work / VVP_LINK
    link.unlink(missing_ok=True)
    link.symlink_to(VVP)

    dc = run(work, header, netlist, "dc_method", DC_DECK)
    tran = run(work, header, netlist, "transient", TRAN_DECK)

    where = "the DC method's run"
    vos = [figure(dc, f"vos_ph{phase}_uv", where) for phase in (0, 1)]
    gain = [figure(dc, f"gain_ph{phase}_vv", where) for phase in (0, 1)]
    dc_uv = figure(dc, "residual_uv", where)
    where = "the transient"
    out_uv = figure(tran, "out_avg_uv", where)
    in_uv = figure(tran, "in_avg_uv", where)
    tran_uv = out_uv / (sum(gain) / 2) - in_uv
    for phase in (0, 1):
        print(f"dc_ph{phase}_uv = {vos[phase]:.6g}")
    print(f"dc_uv = {dc_uv:.6g}")
    print(f"tran_uv = {tran_uv:.6g}")
    print(f"diff_uv = {tran_uv - dc_uv:.6g}")
    print(f"diff_abs_uv = {abs(tran_uv - dc_uv):.6g}")


if __name__ == "__main__":
    try:
        main()
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
