#!/usr/bin/env python3
"""Writes a structural Verilog gate netlist over the kit's standard cells as one SPICE subcircuit
over the kit's cell subcircuits (sg13g2_stdcell.spice), with VDD and VSS added as its first ports:

    python3 flow/netlist_to_spice.py ip/yelta_sequencer.v ip/yelta_sequencer_cells.spice \
        --subckt yelta_sequencer_cells

Each instance's pins are laid out in the order of the kit's .subckt line for its cell, the cell's
VDD and VSS on the rails. A tie cell stays a tie cell. An output pin the netlist leaves open gets a
net of its own; an open input, a cell the kit's SPICE lacks, an `assign`, or any line it cannot
read stops it with an error, so the subcircuit holds every cell of the netlist or is not written."""
import argparse
import os
import re
import sys

KIT_SPICE = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
RAILS = ("VDD", "VSS")
# the output pins of the kit's cells (sg13g2_stdcell.v), the only pins that may be left open
OUTPUTS = ("Q", "Q_N", "X", "Y", "L_HI", "L_LO", "GCLK", "Z")


class Failure(Exception):
    pass


def kit_ports(path):
    """Every .subckt of the kit's cell SPICE and its ports, continuation lines joined."""
    try:
        with open(path) as text:
            lines = text.read().splitlines()
    except OSError as error:
        raise Failure(f"{path} cannot be read: {error}")
    cells = {}
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            cells[words[1]] = ports
    if not cells:
        raise Failure(f"{path} holds no .subckt")
    return cells


def read_subckt(path, name):
    """A SPICE file's subcircuit: its .subckt line's words and its body's lines without comments,
    continuation lines joined."""
    try:
        with open(path) as text:
            raw = text.read().splitlines()
    except OSError as error:
        raise Failure(f"{path} cannot be read: {error}")
    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            body = []
            for more in lines[index + 1:]:
                first = more.split()[:1]
                if first and first[0].lower() == ".ends":
                    return words, body
                if first and not first[0].startswith("*"):
                    body.append(" ".join(more.split()))
            raise Failure(f"{path}: subcircuit {name} has no .ends")
    raise Failure(f"{path} has no subcircuit {name}")


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
MODULE = re.compile(r"^module\s+(" + IDENT + r")\s*\((.*?)\)$", re.S)
DECL = re.compile(r"^(input|output|inout|wire)\s+(.*)$", re.S)
INSTANCE = re.compile(r"^(" + IDENT + r")\s+(" + IDENT + r")\s*\((.*)\)$", re.S)
PIN = re.compile(r"^\.(" + IDENT + r")\s*\(\s*(" + IDENT + r")?\s*\)$")


def split_top(text, sep=","):
    """Splits at separators outside brackets."""
    parts, depth, start = [], 0, 0
    for index, char in enumerate(text):
        if char == "(":
            depth += 1
        elif char == ")":
            depth -= 1
        elif char == sep and depth == 0:
            parts.append(text[start:index])
            start = index + 1
    parts.append(text[start:])
    return [part.strip() for part in parts if part.strip()]


def read_netlist(path):
    """The module's name, its ports in declaration order, each port's direction, and its instances
    as (cell, name, {pin: net or None})."""
    try:
        with open(path) as text:
            source = strip_comments(text.read())
    except OSError as error:
        raise Failure(f"{path} cannot be read: {error}")
    source = re.sub(r"`timescale[^\n]*", " ", source)
    statements = [s.strip() for s in source.split(";") if s.strip()]
    name, ports, directions, instances = None, [], {}, []
    ended = False
    for statement in statements:
        if ended:
            raise Failure(f"{path}: text after endmodule: {statement[:60]!r}")
        if statement.startswith("endmodule"):
            rest = statement[len("endmodule"):].strip()
            ended = True
            if rest:
                statement = rest
            else:
                continue
        if name is None:
            match = MODULE.match(statement)
            if not match:
                raise Failure(f"{path}: no module header where one is expected: {statement[:60]!r}")
            name = match.group(1)
            ports = [p.strip() for p in match.group(2).split(",") if p.strip()]
            continue
        match = DECL.match(statement)
        if match:
            if match.group(2).lstrip().startswith("["):
                raise Failure(f"{path}: a bus declaration is not read: {statement[:60]!r}")
            if match.group(1) != "wire":
                for port in match.group(2).split(","):
                    directions[port.strip()] = match.group(1)
            continue
        if statement.startswith("assign"):
            raise Failure(f"{path}: an assign joins two nets, which the subcircuit cannot carry: {statement!r}")
        match = INSTANCE.match(statement)
        if not match:
            raise Failure(f"{path}: a line is not read: {statement[:80]!r}")
        pins = {}
        for item in split_top(match.group(3)):
            pin = PIN.match(item)
            if not pin:
                raise Failure(f"{path}: a pin of {match.group(2)} is not read: {item!r}")
            pins[pin.group(1)] = pin.group(2)
        instances.append((match.group(1), match.group(2), pins))
    if name is None or not ended:
        raise Failure(f"{path}: no whole module")
    for port in ports:
        if port not in directions:
            raise Failure(f"{path}: port {port} has no direction")
    return name, ports, directions, instances


def spice_name(net):
    """A Verilog net as a SPICE node: escaped names lose the backslash, brackets become '_'."""
    if net.startswith("\\"):
        net = net[1:]
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def convert(netlist, kit, subckt, command):
    name, ports, directions, instances = read_netlist(netlist)
    cells = kit_ports(kit)
    for port in ports:
        if port in RAILS:
            raise Failure(f"{netlist}: port {port} is named as a rail")
    nodes = {}

    def node(net):
        text = spice_name(net)
        if nodes.setdefault(text, net) != net:
            raise Failure(f"{netlist}: nets {nodes[text]} and {net} both map to {text}")
        if text in RAILS:
            raise Failure(f"{netlist}: net {net} maps to a rail")
        return text

    out = [
        f"* {subckt}: {name} as the kit's standard cells in SPICE, generated by",
        f"* {command}",
        f"* from {netlist}; do not edit. Instances and nets take the netlist's names, any character",
        "* SPICE cannot carry in a node's name (brackets, $, the escape) written as _",
        f".subckt {subckt} {' '.join(RAILS + tuple(node(p) for p in ports))}",
    ]
    counts = {}
    for cell, instance, pins in instances:
        if cell not in cells:
            raise Failure(f"{netlist}: cell {cell} of {instance} is not in {kit}")
        kit_pins = cells[cell]
        extra = sorted(set(pins) - set(kit_pins))
        if extra:
            raise Failure(f"{netlist}: {instance} names pins {', '.join(extra)} that {cell} lacks in SPICE")
        words = []
        for pin in kit_pins:
            if pin in RAILS:
                words.append(pin)
            elif pins.get(pin) is not None:
                words.append(node(pins[pin]))
            elif pin in OUTPUTS:
                # an output the netlist leaves open dangles on a net of its own
                words.append(node(f"{instance}_{pin}_open"))
            else:
                raise Failure(f"{netlist}: input {pin} of {instance} ({cell}) is open")
        out.append(f"x{spice_name(instance)} {' '.join(words)} {cell}")
        counts[cell] = counts.get(cell, 0) + 1
    out.append(f".ends {subckt}")
    summary = [f"{count} {cell}" for cell, count in sorted(counts.items())]
    at = 4
    while summary:
        line = "* cells:" if at == 4 else "*"
        while summary and len(line) + len(summary[0]) + 2 <= 100:
            line += " " + summary.pop(0) + ("," if summary else "")
        out.insert(at, line)
        at += 1
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("out", help="the SPICE file to write, or - for standard output")
    parser.add_argument("--subckt", required=True)
    parser.add_argument("--kit", help="the kit's sg13g2_stdcell.spice (default: under $PDK_ROOT)")
    args = parser.parse_args()
    kit = args.kit
    if kit is None:
        if not os.environ.get("PDK_ROOT"):
            print("netlist_to_spice: PDK_ROOT is not set", file=sys.stderr)
            return 1
        kit = os.path.join(os.environ["PDK_ROOT"], KIT_SPICE)
    command = f"flow/netlist_to_spice.py {args.netlist} {args.out} --subckt {args.subckt}"
    try:
        text = convert(args.netlist, kit, args.subckt, command)
    except Failure as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1
    if args.out == "-":
        sys.stdout.write(text)
    else:
        with open(args.out, "w") as out:
            out.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
