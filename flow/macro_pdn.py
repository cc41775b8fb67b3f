#!/usr/bin/env python3
"""Runs flow/macro_pdn.tcl in the kit's OpenROAD on the macro's LEF and prints the count of power
shapes and pins that its grid leaves unconnected, as pdn_unconnected = N. No figure is printed, and
the exit is non-zero, when a file or the tool is missing, OpenROAD stops with an error, its log
does not show both nets checked, or the LEF's pins differ from the netlist's subcircuit ports."""
import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "flow", "macro_pdn.tcl")
NETS = ("VDD", "VSS")

# the checker's own failure is counted; any other error voids the run
CHECK_FAILED = "PSM-0069"
ERROR = re.compile(r"^\[ERROR (\S+)\]")
CONNECTED = re.compile(r"^\[INFO PSM-0040\] All shapes on net (\S+) are connected\.")
FAILED = re.compile(r"^\[ERROR PSM-0069\] Check connectivity failed on (\S+)\.")
SHAPE = re.compile(r"^\[WARNING PSM-0038\] Unconnected shape on net (\S+) ")
INSTANCE = re.compile(r"^\[WARNING PSM-0039\] Unconnected instance (\S+)")
NO_NET = re.compile(r"^\[WARNING PDN-0189\] Supply pin (\S+) is not connected to any net")
PINS = re.compile(r"^macro_pdn: pins (.*)$")


class Failure(Exception):
    pass


def ports(netlist, cell):
    """The ports of the netlist's subcircuit of the cell, continuation lines joined."""
    try:
        with open(netlist) as text:
            lines = text.read().splitlines()
    except OSError as error:
        raise Failure(f"{netlist} cannot be read: {error}")
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            names = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                names += more[1:].split()
            return [name for name in names if "=" not in name]
    raise Failure(f"{netlist} has no subcircuit {cell}")


def compare_pins(lines, netlist, cell):
    found = [m.group(1).split() for m in map(PINS.match, lines) if m]
    if len(found) != 1:
        raise Failure("the log does not list the macro's pins")
    expected = ports(netlist, cell)
    if sorted(found[0]) != sorted(expected):
        raise Failure(f"the LEF's pins {' '.join(sorted(found[0]))} are not the ports of {cell} in {netlist}: "
                      f"{' '.join(sorted(expected))}")


def judge(lines):
    """The count of unconnected items, from the log's lines; raises Failure on an unfinished run."""
    errors = [m.group(1) for m in map(ERROR.match, lines) if m and m.group(1) != CHECK_FAILED]
    if errors:
        raise Failure(f"OpenROAD reported {', '.join(errors)}")
    if "macro_pdn: done" not in lines:
        raise Failure("the log does not reach the end of flow/macro_pdn.tcl")
    unconnected_pins = [m.group(1) for m in map(NO_NET.match, lines) if m]
    total = len(unconnected_pins)
    for pin in unconnected_pins:
        print(f"supply pin {pin} is on no net")
    for net in NETS:
        try:
            start = lines.index(f"macro_pdn: check {net}")
            end = lines.index(f"macro_pdn: checked {net}")
        except ValueError:
            raise Failure(f"the log holds no check of {net}")
        section = lines[start + 1:end]
        connected = [m.group(1) for m in map(CONNECTED.match, section) if m]
        failed = [m.group(1) for m in map(FAILED.match, section) if m]
        shapes = sum(1 for m in map(SHAPE.match, section) if m)
        instances = sum(1 for m in map(INSTANCE.match, section) if m)
        if connected == [net] and not failed and shapes + instances == 0:
            print(f"{net}: every shape connected")
        elif failed == [net] and not connected and shapes + instances > 0:
            print(f"{net}: {shapes} unconnected shapes, {instances} unconnected instance pins")
            total += shapes + instances
        else:
            raise Failure(f"the check of {net} has no clear outcome in the log")
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lef", default="build/lef/yelta.lef")
    parser.add_argument("--cell", default="yelta")
    parser.add_argument("--power", default="VDD", help="the macro's power pin")
    parser.add_argument("--ground", default="VSS", help="the macro's ground pin")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="a netlist whose subcircuit's ports the LEF's pins must equal (default $SIGNOFF_NETLIST)")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or "build/pdn",
                        help="work folder (default $SIGNOFF_DIR, else build/pdn)")
    args = parser.parse_args()

    try:
        if not shutil.which("openroad"):
            raise Failure("openroad is not installed")
        if not os.environ.get("FLOW_HOME"):
            raise Failure("FLOW_HOME is not set: the kit's platform files are under it")
        for path in (args.lef, SCRIPT):
            if not os.path.isfile(path) or os.path.getsize(path) == 0:
                raise Failure(f"{path} is missing or empty")
        os.makedirs(args.out, exist_ok=True)
        log = os.path.join(args.out, "openroad.log")
        if os.path.exists(log):
            os.remove(log)
        env = dict(os.environ, MACRO_LEF=os.path.abspath(args.lef), MACRO_CELL=args.cell,
                   MACRO_POWER=args.power, MACRO_GROUND=args.ground, PDN_DIR=os.path.abspath(args.out))
        with open(log, "w") as out:
            run = subprocess.run(["openroad", "-exit", "-no_init", SCRIPT], stdout=out,
                                 stderr=subprocess.STDOUT, env=env)
        try:
            with open(log) as text:
                lines = [line.rstrip("\n") for line in text]
        except OSError as error:
            raise Failure(f"{log} cannot be read: {error}")
        if run.returncode != 0:
            sys.stderr.write("\n".join(lines[-15:]) + "\n")
            raise Failure(f"openroad exited with {run.returncode} (log {log})")
        if args.netlist:
            compare_pins(lines, args.netlist, args.cell)
        else:
            print("no netlist given: the LEF's pins are not compared with a subcircuit")
        total = judge(lines)
    except Failure as failure:
        print(f"macro_pdn: {failure}", file=sys.stderr)
        return 1
    print(f"pdn_unconnected = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
