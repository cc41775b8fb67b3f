#!/usr/bin/env python3
"""Closed-loop gain against each device's mismatch, for the transfer bench's sweep."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STEP_MV = 1.0
RESISTOR_STEP = 0.01

# the kit's mismatch: A_VT in mV um, rppd rsh sigma in % um
AVT_MV_UM = {"sg13_lv_nmos": 3.9, "sg13_lv_pmos": 2.2}
RSH_PCT_UM = 1.5

GROUPS = {
    "tails": ["xdda.xmta1", "xdda.xmta2", "xdda.xmtb1", "xdda.xmtb2"],
    "pairs": ["xdda.xma1", "xdda.xma2", "xdda.xmb1", "xdda.xmb2"],
    "loads": ["xdda.xmp3", "xdda.xmp4"],
    "stage2": ["xstage2.*"],
    "bias": ["xbias.*"],
    "divider": ["xdivider.*"],
    "testmode": ["xtestmode.*"],
}
INSTANCE = {"yelta_dda": "xdda", "yelta_stage2": "xstage2", "yelta_bias": "xbias",
            "yelta_divider": "xdivider", "yelta_testmode": "xtestmode"}


def fail(message):
    print(f"gain_sensitivity: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set; run through signoff sim")
    return value


def read_cells(path):
    """Cell netlist as lines, with the name of each device line (block.device) beside it."""
    lines = Path(path).read_text().splitlines()
    devices = []
    block = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            block = INSTANCE.get(words[1])
        elif words[0].lower() == ".ends":
            block = None
        elif block and words[0].lower().startswith("x"):
            model = next((w for w in words[1:] if w in AVT_MV_UM or w == "rppd"), None)
            if model:
                devices.append((f"{block}.{words[0].lower()}", index, model))
    if not devices:
        fail(f"{path} holds no MOS or rppd device")
    return lines, devices


def size(line, key):
    match = re.search(rf"\b{key}=([0-9.]+)u\b", line)
    if not match:
        fail(f"no {key}= in micrometres on: {line}")
    return float(match.group(1))


def kit_sigma(line, model):
    area = size(line, "w") * size(line, "l")
    if model == "rppd":
        return RSH_PCT_UM / math.sqrt(area)
    return AVT_MV_UM[model] / math.sqrt(area)


def with_step(lines, index, model, name):
    """The cell netlist with one device stepped: +1 mV on its gate, or +1% on its length."""
    changed = list(lines)
    words = lines[index].split()
    if model == "rppd":
        length = size(lines[index], "l")
        changed[index] = re.sub(r"\bl=[0-9.]+u\b", f"l={length * (1 + RESISTOR_STEP):.6g}u",
                                lines[index])
    else:
        node = f"{words[2]}_step"
        words[2] = node
        changed[index] = " ".join(words)
        changed.insert(index, f"vstep_{name.replace('.', '_')} {node} {lines[index].split()[2]} "
                              f"dc {STEP_MV}m")
    return changed


def in_group(name, members):
    """A member names a device, the devices of its series stack (name_upper), or a block (x.*)."""
    return any(name == m or name.startswith(m + "_") or (m.endswith("*") and name.startswith(m[:-1]))
               for m in members)


def with_mismatch_only(lines, devices, members):
    """Every device but the group's held at its nominal values."""
    changed = list(lines)
    for name, index, _ in devices:
        if not in_group(name, members):
            changed[index] = changed[index] + " mm_ok=0"
    return changed


def bench_lines():
    """The transfer bench's circuit, up to its control block, with absolute includes."""
    deck = (ROOT / "benches" / "transfer.sp").read_text().splitlines()
    if ".control" not in deck:
        fail("benches/transfer.sp has no .control block")
    circuit = deck[:deck.index(".control")]
    return [re.sub(r"^\.include\s+(\S+)", lambda m: f".include {ROOT / m.group(1)}", line)
            for line in circuit]


CONTROL = """.control
set num_threads=1
save v(out) v(inp) v(inn)
dc vin -10m 10m 2.5m
let vdiff = v(inp) - v(inn)
let n = length(vdiff) - 1
let gain_vv = (v(out)[n] - v(out)[0]) / (vdiff[n] - vdiff[0])
print gain_vv
.endc
.end
"""


def gain(header, cells, work, tag):
    circuit = bench_lines()
    netlist = work / f"cells_{tag}.spice"
    netlist.write_text("\n".join(cells) + "\n")
    deck = work / f"gain_{tag}.sp"
    deck.write_text("\n".join([circuit[0], f".include {header}", f".include {netlist}"]
                              + circuit[1:]) + "\n" + CONTROL)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True)
    (work / f"gain_{tag}.log").write_text(run.stdout + run.stderr)
    found = re.findall(r"^gain_vv[ \t]*=[ \t]*([-+0-9.eE]+)[ \t]*$", run.stdout, re.M)
    errors = re.findall(r"^\s*error\b.*$", run.stdout + run.stderr, re.M | re.I)
    if run.returncode != 0 or len(found) != 1 or errors:
        fail(f"ngspice failed on {deck} (exit {run.returncode}), see gain_{tag}.log")
    return float(found[0])


def main():
    header = environment("SIGNOFF_HEADER")
    work = Path(environment("SIGNOFF_DIR"))
    lines, devices = read_cells(environment("SIGNOFF_NETLIST"))

    # a sample: the kit's mismatch on one group at a time, the others nominal (mm_ok=0)
    if os.environ.get("SIGNOFF_SEED"):
        for group, members in GROUPS.items():
            value = gain(header, with_mismatch_only(lines, devices, members), work, group)
            print(f"gain_{group}_vv = {value:.6f}")
        print(f"gain_all_vv = {gain(header, lines, work, 'all'):.6f}")
        return

    # nominal: a threshold step on each MOS, a length step on each rppd, times the kit's sigma
    nominal = gain(header, lines, work, "nominal")
    print(f"gain_vv = {nominal:.6f}")
    total = 0.0
    groups = dict.fromkeys(GROUPS, 0.0)
    for name, index, model in devices:
        stepped = gain(header, with_step(lines, index, model, name), work, name.replace(".", "_"))
        label = name.replace(".", "_")
        sigma = kit_sigma(lines[index], model)
        if model == "rppd":
            per_unit = (stepped - nominal) / (100 * RESISTOR_STEP)
            print(f"{label}_vv_per_pct = {per_unit:.6f}")
            print(f"{label}_sigma_pct = {sigma:.4f}")
        else:
            per_unit = -(stepped - nominal) / STEP_MV
            print(f"{label}_vv_per_mv = {per_unit:.6f}")
            print(f"{label}_sigma_mv = {sigma:.4f}")
        share = abs(per_unit) * sigma
        total += share ** 2
        print(f"{label}_share_vv = {share:.6f}")
        group = next((g for g, members in GROUPS.items() if in_group(name, members)), None)
        if group is None:
            fail(f"{name} belongs to no group")
        groups[group] += share ** 2
    for group, variance in groups.items():
        print(f"group_{group}_sigma_vv = {math.sqrt(variance):.6f}")
    print(f"sigma_sum_vv = {math.sqrt(total):.6f}")


if __name__ == "__main__":
    main()
