#!/usr/bin/env python3
"""The sequencer's logic bench (signoff's bench seq_logic, `make sequencer-test`): Icarus runs
benches/sequencer_tb.sv (against its reference model, cycle by cycle) and
benches/sequencer_reset_tb.sv (power-up and EN's edges, unknown outputs) on two routes:

    rtl    rtl/yelta_sequencer.sv
    gate   ip/yelta_sequencer.v, the routed gate netlist, over the kit's cell Verilog (a run-time
           copy of sg13g2_stdcell.v without its `ifnone` lines, which Icarus cannot take, and
           sg13g2_udp.v)

It prints as `name = number`, summed over both routes where no route is named:

    rtl_checked_cycles, gate_checked_cycles, checked_cycles
    rtl_logic_failures, gate_logic_failures, logic_failures
    ph_edges               PH edges seen by the model bench, the fewer of the two routes
    reset_samples, reset_cases, reset_unknowns, reset_misses
    interface_mismatches   how the subcircuit yelta_sequencer that the decks simulate ($SIGNOFF_NETLIST
                           under signoff, else ip/yelta_sequencer.spice) misses the gate netlist's
                           ports: its ports are VDD VSS and the module's in order, its adc_bridge takes
                           the module's inputs in their declared order into the d_cosim instance,
                           which drives its dac_bridge onto the module's outputs in theirs (d_cosim
                           maps ports by declaration order)

It works in $SIGNOFF_DIR when signoff runs it, else in build/sequencer/test, and exits non-zero,
printing no figure, when a tool or file is missing, a compile or a run fails, or a bench's output
lacks a figure, holds one twice, or does not reach its last line."""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import netlist_to_spice  # noqa: E402

RTL = [os.path.join(ROOT, "rtl", "yelta_sequencer.sv")]
NETLIST = os.path.join(ROOT, "ip", "yelta_sequencer.v")
WRAPPER = os.path.join(ROOT, "ip", "yelta_sequencer.spice")
SUBCKT = "yelta_sequencer"
LOGIC_MODEL = "yelta_sequencer_logic"
CELLS = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
BENCHES = {
    "sequencer_tb": ("checked_cycles", "logic_failures", "ph_edges"),
    "sequencer_reset_tb": ("reset_samples", "reset_unknowns", "reset_cases", "reset_misses"),
}
FIGURE = re.compile(r"^([a-z_]+) = (-?\d+)$")


class Failure(Exception):
    pass


def cell_models(work):
    """The kit's cell Verilog as Icarus takes it: a copy without the `ifnone` lines, and the UDPs."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = os.path.join(pdk, CELLS)
    source = os.path.join(folder, "sg13g2_stdcell.v")
    udp = os.path.join(folder, "sg13g2_udp.v")
    for path in (source, udp):
        if not os.path.isfile(path):
            raise Failure(f"{path} is missing")
    with open(source) as text:
        lines = text.read().splitlines(keepends=True)
    kept = [line for line in lines if "ifnone" not in line]
    if len(kept) == len(lines):
        raise Failure(f"{source} holds no ifnone line: it is not the cell Verilog this bench was made for")
    copy = os.path.join(work, "sg13g2_stdcell.v")
    with open(copy, "w") as out:
        out.writelines(kept)
    return [copy, udp]


def run(command, log):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT)
    with open(log) as text:
        output = text.read()
    if result.returncode != 0:
        raise Failure(f"{command[0]} exited with {result.returncode} (log {log}):\n" + output[-2000:])
    return output


def bench(top, sources, route, work):
    """One bench on one route: its figures."""
    vvp = os.path.join(work, f"{top}_{route}.vvp")
    run(["iverilog", "-g2012", "-s", top, "-o", vvp,
         os.path.join(ROOT, "benches", f"{top}.sv")] + sources, os.path.join(work, f"{top}_{route}.compile.log"))
    log = os.path.join(work, f"{top}_{route}.log")
    output = run(["vvp", "-n", vvp], log).splitlines()
    for line in output:
        if line.startswith(f"{top}:"):
            print(f"{route}: {line}")
    if f"{top}: done" not in output:
        raise Failure(f"{log} does not reach the bench's last line")
    figures = {}
    for line in output:
        match = FIGURE.match(line)
        if match:
            if match.group(1) in figures:
                raise Failure(f"{log} prints {match.group(1)} twice")
            figures[match.group(1)] = int(match.group(2))
    missing = [name for name in BENCHES[top] if name not in figures]
    if missing:
        raise Failure(f"{log} lacks {', '.join(missing)}")
    return figures


XSPICE = re.compile(r"^(a\S*)\s+\[([^\]]*)\]\s+\[([^\]]*)\]\s+(\S+)\s*$", re.I)


def interface_mismatches(spice):
    """What in the subcircuit yelta_sequencer breaks the gate netlist's port order (see above)."""
    _, ports, directions, _ = netlist_to_spice.read_netlist(NETLIST)
    inputs = [p for p in ports if directions[p] == "input"]
    outputs = [p for p in ports if directions[p] == "output"]
    words, body = netlist_to_spice.read_subckt(spice, SUBCKT)
    found = []
    if words[2:] != ["VDD", "VSS"] + ports:
        found.append(f"ports {' '.join(words[2:])}, not VDD VSS {' '.join(ports)}")
    instances = [m.groups() for m in map(XSPICE.match, body) if m]
    cosim = [i for i in instances if i[3] == LOGIC_MODEL]
    if len(cosim) != 1:
        found.append(f"{len(cosim)} instances of {LOGIC_MODEL}")
        return found
    digital_in, digital_out = cosim[0][1].split(), cosim[0][2].split()
    drivers = [i for i in instances if i[2].split() == digital_in]
    if len(drivers) != 1 or drivers[0][1].split() != inputs:
        found.append(f"the bridge into {LOGIC_MODEL} does not take {' '.join(inputs)} in that order")
    loads = [i for i in instances if i[1].split() == digital_out]
    if len(loads) != 1 or loads[0][2].split() != outputs:
        found.append(f"the bridge from {LOGIC_MODEL} does not drive {' '.join(outputs)} in that order")
    return found


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise Failure(f"{tool} is not installed")
    for path in RTL + [NETLIST]:
        if not os.path.isfile(path):
            raise Failure(f"{path} is missing")
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "sequencer", "test")
    os.makedirs(work, exist_ok=True)
    routes = {"rtl": RTL, "gate": [NETLIST] + cell_models(work)}
    figures = {route: {} for route in routes}
    for route, sources in routes.items():
        for top in BENCHES:
            figures[route].update(bench(top, sources, route, work))
    # the subcircuit the decks simulate: signoff's netlist when it runs the bench
    if os.environ.get("SIGNOFF_DIR"):
        spice = os.environ.get("SIGNOFF_NETLIST")
        if not spice:
            raise Failure("SIGNOFF_DIR is set but SIGNOFF_NETLIST is not")
    else:
        spice = WRAPPER
    try:
        mismatches = interface_mismatches(spice)
    except netlist_to_spice.Failure as error:
        raise Failure(str(error))
    for line in mismatches:
        print(f"{SUBCKT} in {spice}: {line}")
    rtl, gate = figures["rtl"], figures["gate"]
    print(f"rtl_checked_cycles = {rtl['checked_cycles']}")
    print(f"gate_checked_cycles = {gate['checked_cycles']}")
    print(f"checked_cycles = {rtl['checked_cycles'] + gate['checked_cycles']}")
    print(f"rtl_logic_failures = {rtl['logic_failures']}")
    print(f"gate_logic_failures = {gate['logic_failures']}")
    print(f"logic_failures = {rtl['logic_failures'] + gate['logic_failures']}")
    print(f"ph_edges = {min(rtl['ph_edges'], gate['ph_edges'])}")
    for name in BENCHES["sequencer_reset_tb"]:
        print(f"{name} = {rtl[name] + gate[name]}")
    print(f"interface_mismatches = {len(mismatches)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Failure as error:
        print(f"sequencer: {error}", file=sys.stderr)
        sys.exit(1)
