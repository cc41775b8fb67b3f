"""yelta, the whole IP as a hard macro: the core and, in a column on its left, the divider with the
test-mode leaf beside it and the bias above them, each read from its own GDS. Nets between blocks
run on fixed tracks: a Metal3 trunk a net in the channel between the column and the core, Metal4
from each leaf pin and to the core's left spines; NB, whose core spine is on the right only, crosses
above the core. VDD and VSS run as two rings (Metal4 across, Metal3 up, a Metal5 ring over both)
whose sides carry TopMetal1 straps, the macro's power pins, for a chip's TopMetal2 grid to land on;
the signal ports end on Metal3 at the macro's top edge. Every leaf's size and pins are read from its
GDS."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import core  # noqa: E402  the core's bus order and pitch; importing it draws nothing
from draw import VIA, VIA_PAD, Sheet, db, snap  # noqa: E402

OUTPUT = os.path.join("build", "gds", "yelta.gds")
LEAVES = ["yelta_core", "yelta_bias", "yelta_testmode", "yelta_divider"]
COLUMN = ["yelta_divider", "yelta_bias"]   # bottom to top, each against the channel
BESIDE = {"yelta_testmode": "yelta_divider"}   # at the column's left edge, halfway up its neighbour
PORTS = ["INP", "INN", "REF", "IBIAS", "TM", "EN", "OUT", "TEST"]

# tracks
WIRE = 0.5             # Metal3 trunks and Metal4 wires
PITCH = 1.0            # between trunks, and between Metal4 wires that run side by side
CLEAR = 0.4            # from a new Metal4 wire to any Metal4 already there
RING_W = 2.0
RING_GAP = 2.0
PIN_LEN = 2.0
LEAF_GAP = 1.0         # at least, between leaves side by side
BAR_VIA_PITCH = 20.0   # Via4 arrays along a ring's bar
TV1 = 0.42             # the only TopVia1 size
TV1_ENCLOSURE = 0.42   # TopMetal1 around TopVia1

sheet = Sheet("yelta")
rect = sheet.rect
M3 = (30, 0)
M4 = (50, 0)


class Leaf:
    """A leaf read from its GDS into the sheet, with its pins (Metal3 pin boxes and their texts)."""

    def __init__(self, name):
        path = os.path.join("build", "gds", f"{name}.gds")
        if not os.path.exists(path):
            raise SystemExit(f"{path} is missing: build the leaf first (make layout)")
        source = db.Layout()
        source.read(path)
        cells = [c for c in source.top_cells() if c.name == name]
        if len(cells) != 1:
            raise SystemExit(f"{path} has no top cell {name}")
        self.cell = sheet.layout.create_cell(name)
        self.cell.copy_tree(cells[0])
        self.box = self.cell.dbbox()
        self.pins = {}
        boxes = [s.dbbox() for s in self.cell.shapes(sheet.layout.layer(30, 2)).each() if s.is_box()]
        for shape in self.cell.shapes(sheet.layout.layer(30, 25)).each():
            if not shape.is_text():
                continue
            at = shape.dtext.trans.disp
            box = [b for b in boxes if b.contains(db.DPoint(at.x, at.y))]
            if len(box) != 1:
                raise SystemExit(f"{name}: the text {shape.dtext.string} lies on {len(box)} pin boxes")
            self.pins[shape.dtext.string] = box[0]
        self.x = self.y = 0.0

    def place(self, x, y):
        self.x, self.y = snap(x, 0.01), snap(y, 0.01)
        sheet.place(self.cell, self.x - self.box.left, self.y - self.box.bottom)

    def at(self, box):
        dx, dy = self.x - self.box.left, self.y - self.box.bottom
        return db.DBox(box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)

    @property
    def top(self):
        return self.y + self.box.height()

    @property
    def right(self):
        return self.x + self.box.width()


def flat_boxes(cell, layer):
    """Every shape of a layer in a cell's tree, as boxes in the cell's frame."""
    region = db.Region(cell.begin_shapes_rec(sheet.layout.layer(*layer)))
    return [p.bbox().to_dtype(sheet.layout.dbu) for p in region.merged().each()]


class Metal4:
    """The Metal4 already drawn, so that each new wire keeps its distance."""

    def __init__(self, boxes):
        self.boxes = list(boxes)

    def free(self, x1, x2, y):
        lo, hi = min(x1, x2) - CLEAR, max(x1, x2) + CLEAR
        return all(b.right < lo or b.left > hi or b.top < y - WIRE / 2 - CLEAR or
                   b.bottom > y + WIRE / 2 + CLEAR for b in self.boxes)

    def wire(self, x1, x2, y):
        if not self.free(x1, x2, y):
            raise SystemExit(f"Metal4 from {x1:.2f} to {x2:.2f} at {y:.2f} meets a wire there")
        box = db.DBox(min(x1, x2) - WIRE / 2, y - WIRE / 2, max(x1, x2) + WIRE / 2, y + WIRE / 2)
        rect("Metal4", box.left, box.bottom, box.right, box.top)
        self.boxes.append(box)

    def find(self, x1, x2, low, high, step=0.1):
        """The free track nearest the middle of [low, high] for a wire from x1 to x2."""
        middle = (low + high) / 2
        offsets = sorted((i * step for i in range(-int((high - low) / step / 2), int((high - low) / step / 2) + 1)),
                         key=abs)
        for offset in offsets:
            y = snap(middle + offset, 0.01)
            if low <= y <= high and self.free(x1, x2, y):
                return y
        raise SystemExit(f"no free Metal4 track from {x1:.2f} to {x2:.2f} between {low:.2f} and {high:.2f}")


def via3(x, y):
    rect("Metal3", x - VIA_PAD / 2, y - VIA_PAD / 2, x + VIA_PAD / 2, y + VIA_PAD / 2)
    rect("Via3", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    rect("Metal4", x - VIA_PAD / 2, y - VIA_PAD / 2, x + VIA_PAD / 2, y + VIA_PAD / 2)


def via_column(x, y):
    """Three Via3 cuts in a column, within a trunk's width, where a trunk meets a ring bar."""
    rect("Metal3", x - WIRE / 2, y - 1.1, x + WIRE / 2, y + 1.1)
    for dy in (-0.8, 0.0, 0.8):
        rect("Via3", x - VIA / 2, y + dy - VIA / 2, x + VIA / 2, y + dy + VIA / 2)


def via_array(x, y):
    """Nine Via3 cuts, on Metal3 and Metal4 pads, where a wire meets a ring's side."""
    rect("Metal3", x - 1.1, y - 1.1, x + 1.1, y + 1.1)
    rect("Metal4", x - 1.1, y - 1.1, x + 1.1, y + 1.1)
    for dx in (-0.8, 0.0, 0.8):
        for dy in (-0.8, 0.0, 0.8):
            rect("Via3", x + dx - VIA / 2, y + dy - VIA / 2, x + dx + VIA / 2, y + dy + VIA / 2)


def via4_array(x, y):
    """Nine Via4 cuts where a ring's Metal4 bar meets the Metal5 ring above it."""
    # a centre off the 5 nm grid would snap a cut's edges to 0.185 or 0.195 um (V4.a)
    x, y = snap(x), snap(y)
    for dx in (-0.8, 0.0, 0.8):
        for dy in (-0.8, 0.0, 0.8):
            rect("Via4", x + dx - VIA / 2, y + dy - VIA / 2, x + dx + VIA / 2, y + dy + VIA / 2)


def topvia1_pair(x, end, direction):
    """Two TopVia1 cuts in a ring's side, from the end of the side inwards (TopMetal1 encloses a
    cut by 0.42 um, Metal5 by 0.1 um)."""
    for k in (0, 1):
        y = end + direction * (TV1_ENCLOSURE + TV1 / 2 + k * 2 * TV1)
        rect("TopVia1", x - TV1 / 2, y - TV1 / 2, x + TV1 / 2, y + TV1 / 2)


def vertical(x, y1, y2):
    rect("Metal3", x - WIRE / 2, min(y1, y2) - WIRE / 2, x + WIRE / 2, max(y1, y2) + WIRE / 2)


def core_spines(leaf):
    """The core's Metal3 spines by side and net, placed: core.py stands the left ones at its
    arrays' left edge (x = 0) less a pitch a net, and the right ones at their right edge plus a
    pitch a net, in the bus order of each side."""
    metal3 = [b for b in flat_boxes(leaf.cell, M3)
              if abs(b.width() - core.SPINE_W) < 1e-3 and b.height() > 5.0]
    right_edge = max(b.center().x for b in metal3) - core.SPINE_PITCH * len(core.BUS_SIDES["R"])
    spines = {}
    for side, nets in core.BUS_SIDES.items():
        for index, net in enumerate(nets):
            step = core.SPINE_PITCH * (index + 1)
            x = -step if side == "L" else right_edge + step
            match = [b for b in metal3 if abs(b.center().x - x) < 1e-3]
            if match:
                spines[(side, net)] = leaf.at(max(match, key=lambda b: b.height()))
    return spines


def edge_pins(leaf, edge):
    """A placed leaf's pins on its top or bottom edge, the one nearest the trunks first."""
    pins = []
    for net, box in leaf.pins.items():
        placed = leaf.at(box)
        if (edge == "top" and abs(placed.top - leaf.top) < 0.05) or \
           (edge == "bottom" and abs(placed.bottom - leaf.y) < 0.05):
            pins.append((net, placed))
    return sorted(pins, key=lambda p: -p[1].center().x)


def main():
    leaves = {name: Leaf(name) for name in LEAVES}
    centre = leaves["yelta_core"]
    column = [leaves[name] for name in COLUMN]
    beside = [leaves[name] for name in BESIDE]

    # a trunk for each net that a leaf or a port has
    nets = set(PORTS)
    for leaf in column + beside:
        nets |= set(leaf.pins)
    trunk_nets = sorted(nets, key=lambda n: (n not in ("VSS", "VDD"), n))

    # the core at the origin; the column right-aligned left of the channel, leaves apart by the
    # room their facing pins' stubs take
    centre.place(0.0, 0.0)
    spines = core_spines(centre)
    # the channel starts left of the core's left spines and of anything else the core draws there
    core_left = min([centre.x] + [b.left for (side, _), b in spines.items() if side == "L"])
    col_right = core_left - PITCH * (len(trunk_nets) + 2)
    trunk_x = {net: snap(col_right + PITCH * (i + 1), 0.01) for i, net in enumerate(trunk_nets)}
    width = max(leaf.box.width() for leaf in column)
    y = centre.y
    below = None
    for leaf in column:
        if below is not None:
            y = below.top + PITCH * (len(edge_pins(below, "top")) + len(edge_pins(leaf, "bottom")) + 2)
        leaf.place(col_right - leaf.box.width(), y)
        below = leaf
    # a leaf beside another stands at the column's left edge, its stubs and their Metal4 wires to
    # the trunks halfway up its neighbour, clear of the neighbour's own, over a leaf with no Metal4
    for leaf in beside:
        neighbour = leaves[BESIDE[leaf.cell.name]]
        if flat_boxes(neighbour.cell, M4):
            raise SystemExit(f"{leaf.cell.name} would wire over the Metal4 of {neighbour.cell.name}")
        if leaf.box.width() + LEAF_GAP > neighbour.x - (col_right - width):
            raise SystemExit(f"{leaf.cell.name} does not fit beside {neighbour.cell.name}")
        top_room = PITCH * (len(edge_pins(neighbour, "top")) + len(edge_pins(leaf, "top")) + 2)
        bottom_room = PITCH * (len(edge_pins(neighbour, "bottom")) + len(edge_pins(leaf, "bottom")) + 2)
        if leaf.box.height() + top_room + bottom_room > neighbour.box.height():
            raise SystemExit(f"{leaf.cell.name} is too tall to stand beside {neighbour.cell.name}")
        leaf.place(col_right - width, neighbour.y + (neighbour.box.height() - leaf.box.height()) / 2)

    metal4 = Metal4([centre.at(b) for b in flat_boxes(centre.cell, M4)])
    reach = {net: [] for net in trunk_nets}
    top_of_stubs = centre.top
    bottom_of_stubs = centre.y

    # each leaf pin: a Metal3 stub out of its edge, staggered so that the Metal4 wires of one edge
    # to the trunks never run on one line; the pin nearest the trunks gets the shortest stub
    for leaf in column + beside:
        for edge in ("top", "bottom"):
            for k, (net, placed) in enumerate(edge_pins(leaf, edge)):
                x = placed.center().x
                if edge == "top":
                    y = snap(placed.top + 1.0 + k * PITCH, 0.01)
                    vertical(x, placed.top - 0.5, y)
                else:
                    y = snap(placed.bottom - 1.0 - k * PITCH, 0.01)
                    vertical(x, placed.bottom + 0.5, y)
                via3(x, y)
                metal4.wire(x, trunk_x[net], y)
                via3(trunk_x[net], y)
                reach[net].append(y)
                top_of_stubs = max(top_of_stubs, y)
                bottom_of_stubs = min(bottom_of_stubs, y)

    # each trunk to its net's left spine in the core, on a free track within the spine's height
    for net in trunk_nets:
        if ("L", net) not in spines:
            continue
        spine = spines[("L", net)]
        x = spine.center().x
        y = metal4.find(trunk_x[net], x, spine.bottom + 1.0, spine.top - 1.0)
        metal4.wire(trunk_x[net], x, y)
        via3(trunk_x[net], y)
        via3(x, y)
        reach[net].append(y)

    # NB, on the core's right side only, crosses above everything to a trunk right of the core
    left = col_right - width - RING_GAP
    right = centre.right + RING_GAP
    above = snap(top_of_stubs + 2.0, 0.01)
    right_trunk = snap(centre.right + RING_GAP / 2, 0.01)
    nb = spines[("R", "NB")]
    metal4.wire(trunk_x["NB"], right_trunk, above)
    via3(trunk_x["NB"], above)
    via3(right_trunk, above)
    y = metal4.find(right_trunk, nb.center().x, nb.bottom + 1.0, nb.top - 1.0)
    vertical(right_trunk, above, y)
    metal4.wire(right_trunk, nb.center().x, y)
    via3(right_trunk, y)
    via3(nb.center().x, y)
    reach["NB"].append(above)

    # rings, VDD inside VSS, beyond everything drawn so far: Metal4 bars and Metal3 sides for the
    # wiring inside, under a Metal5 ring whose sides carry the TopMetal1 pins
    low = bottom_of_stubs - RING_GAP
    high = above + RING_GAP
    rings = {}
    for index, net in enumerate(("VDD", "VSS")):
        grow = index * (RING_W + RING_GAP)
        box = db.DBox(left - grow - RING_W, low - grow - RING_W, right + grow + RING_W, high + grow + RING_W)
        rings[net] = box
        w = RING_W
        for bar in (db.DBox(box.left, box.bottom, box.right, box.bottom + w),
                    db.DBox(box.left, box.top - w, box.right, box.top)):
            rect("Metal4", bar.left, bar.bottom, bar.right, bar.top)
            metal4.boxes.append(bar)
            steps = int((bar.width() - w) // BAR_VIA_PITCH)
            for k in range(steps + 1):
                via4_array(bar.left + w / 2 + k * (bar.width() - w) / steps, bar.center().y)
        for side in (db.DBox(box.left, box.bottom, box.left + w, box.top),
                     db.DBox(box.right - w, box.bottom, box.right, box.top)):
            rect("Metal3", side.left, side.bottom, side.right, side.top)
            rect("TopMetal1", side.left, side.bottom, side.right, side.top)
            for cy in (side.bottom, side.top):
                via_array(side.center().x, cy + (w / 2 if cy == side.bottom else -w / 2))
                topvia1_pair(side.center().x, cy, 1 if cy == side.bottom else -1)
            sheet.pin(net, "TopMetal1", side.left, side.bottom, side.right, side.top)
        for edge in (db.DBox(box.left, box.bottom, box.right, box.bottom + w),
                     db.DBox(box.left, box.top - w, box.right, box.top),
                     db.DBox(box.left, box.bottom, box.left + w, box.top),
                     db.DBox(box.right - w, box.bottom, box.right, box.top)):
            rect("Metal5", edge.left, edge.bottom, edge.right, edge.top)

    # the power trunks reach their ring's bottom bar; the core's right power spines its right side
    for net in ("VDD", "VSS"):
        ring = rings[net]
        via_column(trunk_x[net], ring.bottom + RING_W / 2)
        reach[net].append(ring.bottom + RING_W / 2)
        spine = spines[("R", net)]
        x = spine.center().x
        y = metal4.find(x, ring.right, spine.bottom + 1.0, spine.top - 1.0)
        metal4.wire(x, ring.right - RING_W / 2, y)
        via3(x, y)
        via_array(ring.right - RING_W / 2, y)

    # the signal ports end on Metal3 at the top edge, past both rings
    edge = rings["VSS"].top + RING_GAP + PIN_LEN
    for net in PORTS:
        reach[net].append(edge)
        sheet.pin(net, "Metal3", trunk_x[net] - WIRE / 2, edge - PIN_LEN, trunk_x[net] + WIRE / 2, edge)

    for net, ys in reach.items():
        if len(ys) < 2:
            raise SystemExit(f"the trunk of {net} reaches one point only")
        vertical(trunk_x[net], min(ys), max(ys))

    # the macro's lower left corner at the origin, as a chip's floorplan places a LEF macro
    box = sheet.top.dbbox()
    sheet.top.transform(db.DTrans(db.DVector(-box.left, -box.bottom)))
    sheet.write(OUTPUT)


if __name__ == "__main__":
    main()
