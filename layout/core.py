import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import VIA, VIA_PAD, Sheet, db, snap  # noqa: E402  the kit's PCells and primitives

OUTPUT = os.path.join("build", "gds", "yelta_core.gds")

# device units, as in ip/yelta_dda.spice and ip/yelta_stage2.spice
FINGER_W = 10.0
INPUT_L = 8.0
INPUT_FINGERS = 10
INPUT_SEGMENT_FINGERS = 5
SINK_L = 10.0
SINK_FINGERS = 3
LOAD_L = 6.0
LOAD_FINGERS = 6
LOAD_SEGMENT_FINGERS = 3
MP5_UNITS = 8
MN8_L = 3.0
MN8_FINGERS = 60
MN7_UNITS = 16
MN8_SEGMENTS_PER_ROW = 6
MN7_UNITS_PER_ROW = 2
SWITCH_W = 10.0
SWITCH_L = 0.5
SWITCH_FINGERS = 2
HOLD_W = 3.0
HOLD_L = 3.0
CUT_L = 0.13
CAP_SIDE = 55.0
CAP_PITCH = 58.0
CT_UNITS = 4
RZ_W = 2.0
RZ_L = 42.0

# drawing grid
SEGMENT_GAP = 0.6
TAP_HEIGHT = 1.0
TAP_GAP = 0.6
RING_GAP = 0.4
TRACK_W = 0.36
GATE_TRACK_PITCH = 0.8
SPINE_W = 0.5
SPINE_PITCH = 0.9
GROUP_GAP = 3.0
LABEL_PITCH = 5.0


# bus order, away from the arrays; the sink rows reach the right side only, the
# passives the left
BUS = ["VSS", "VDD", "NB", "REF", "INP", "INN", "FB", "SA", "SB", "D1", "O1", "OUT", "S8",
       "T7", "D7", "K7", "CZ", "CX", "TON", "TONB", "ENI"]
BUS_SIDES = {"L": [net for net in BUS if net not in ("NB", "T7", "D7", "K7")],
             "R": [net for net in BUS if net not in ("CZ", "CX", "TON", "TONB")]}
PORTS = ["VDD", "VSS", "NB", "INP", "INN", "FB", "REF", "OUT", "TON", "TONB", "ENI"]

# the sheet's own layout, top cell and primitives (layout/draw.py), under the names this script uses
sheet = Sheet("yelta_core")
layout, top = sheet.layout, sheet.top
layer, rect, place, device, via_stack = sheet.layer, sheet.rect, sheet.place, sheet.device, sheet.via_stack


def mos(kind, fingers, length, finger_w=FINGER_W):
    return device(kind, {"w": f"{fingers * finger_w:g}u", "l": f"{length:g}u", "ng": str(fingers)})


class Bus:
    def __init__(self):
        self.reach = {}
        self.x = {}

    def place(self, left_edge, right_edge):
        for index, net in enumerate(BUS_SIDES["L"]):
            self.x[("L", net)] = snap(left_edge - SPINE_PITCH * (index + 1), 0.01)
        for index, net in enumerate(BUS_SIDES["R"]):
            self.x[("R", net)] = snap(right_edge + SPINE_PITCH * (index + 1), 0.01)

    def touch(self, side, net, y):
        low, high = self.reach.get((side, net), (y, y))
        self.reach[(side, net)] = (min(low, y), max(high, y))

    def track(self, net, y, x_from, x_to, sides=("L", "R")):
        # an M2 track from the arrays to the spines of its net
        x_left, x_right = x_from, x_to
        for side in sides:
            spine = self.x[(side, net)]
            via_stack(spine, y, 2, 3)
            self.touch(side, net, y)
            if side == "L":
                x_left = min(x_left, spine - SPINE_W / 2)
            else:
                x_right = max(x_right, spine + SPINE_W / 2)
        rect("Metal2", x_left, y - TRACK_W / 2, x_right, y + TRACK_W / 2)

    def strap(self, net, y, x_to, width=1.0):
        # an M4 strap from a passive to the left spine of its net
        spine = self.x[("L", net)]
        rect("Metal4", spine - SPINE_W / 2, y - width / 2, x_to, y + width / 2)
        rect("Via3", spine - VIA / 2, y - VIA / 2, spine + VIA / 2, y + VIA / 2)
        self.touch("L", net, y)

    def draw(self):
        for (side, net), (low, high) in self.reach.items():
            x = self.x[(side, net)]
            rect("Metal3", x - SPINE_W / 2, low - 0.5, x + SPINE_W / 2, high + 0.5)
        # a port's pin near the top of its spine, on the left where there is room, labels
        # of one side at least LABEL_PITCH apart so that none overlaps
        placed = {"L": [], "R": []}
        for net in sorted(PORTS, key=lambda n: -max(r[1] for (_, m), r in self.reach.items() if m == n)):
            for side in ("L", "R"):
                if (side, net) not in self.reach:
                    continue
                low, high = self.reach[(side, net)]
                y = high
                while y - 1.0 >= low - 0.5 and any(abs(y - other) < LABEL_PITCH for other in placed[side]):
                    y -= 0.5
                if y - 1.0 >= low - 0.5:
                    break
            else:
                raise SystemExit(f"no room for the label of {net}")
            placed[side].append(y)
            x = self.x[(side, net)]
            box = db.DBox(x - SPINE_W / 2, snap(y - 1.0), x + SPINE_W / 2, snap(y + 0.5))
            top.shapes(layout.layer(30, 2)).insert(box)
            top.shapes(layout.layer(30, 25)).insert(db.DText(net, db.DTrans(box.center())))


bus = Bus()


class Segment:
    """One PCell instance: nets of source, drain and gate; a dummy ties all three to its source.
    A series stack lists the net of every strip instead."""

    def __init__(self, cell, source, drain, gate, dummy=False, strip_nets=None):
        self.cell, self.source, self.drain, self.gate, self.dummy = cell, source, drain, gate, dummy
        metal = [s.dbbox() for s in cell.shapes(layer("Metal1")).each() if s.is_box()]
        self.strips = sorted({round((b.left + b.right) / 2, 3) for b in metal})
        if strip_nets is None:
            strip_nets = [source if i % 2 == 0 else drain for i in range(len(self.strips))]
        assert len(strip_nets) == len(self.strips)
        self.strip_nets = strip_nets
        poly = [s.dbbox() for s in cell.shapes(layer("GatPoly")).each() if s.is_box()]
        self.fingers = sorted({(round(b.left, 3), round(b.right, 3)) for b in poly
                               if b.height() > 1.0})
        self.width = max(self.strips) + 0.15


def unit_segment(kind, fingers, length, source, drain, gate, finger_w=FINGER_W):
    return Segment(mos(kind, fingers, length, finger_w), source, drain, gate)


def dummy(kind, length, rail, finger_w=FINGER_W):
    return Segment(mos(kind, 1, length, finger_w), rail, rail, rail, dummy=True)


class Row:
    def __init__(self, segments, mirrored=False, finger_w=FINGER_W):
        self.segments, self.mirrored, self.finger_w = segments, mirrored, finger_w
        self.width = sum(s.width for s in segments) + SEGMENT_GAP * (len(segments) - 1)
        nets = []
        for s in segments:
            for net in s.strip_nets:
                if net not in nets:
                    nets.append(net)
        self.channel_nets = nets
        self.gate_nets = []
        for s in segments:
            if not s.dummy and s.gate not in self.gate_nets:
                self.gate_nets.append(s.gate)
        self.height = finger_w + 1.3 + GATE_TRACK_PITCH * max(len(self.gate_nets) - 1, 0) + 0.8

    def draw(self, x0, y0, span):
        w = self.finger_w
        count = len(self.channel_nets)
        step = (w - 1.2) / max(count - 1, 1)
        track_y = {net: snap(y0 + 0.6 + i * step, 0.01) for i, net in enumerate(self.channel_nets)}
        gate_y = {net: y0 + w + 1.3 + i * GATE_TRACK_PITCH for i, net in enumerate(self.gate_nets)}
        if self.segments[0].cell.name.startswith("pmos"):
            rect("pSD", x0 - 0.18, y0 - 0.3, x0 + self.width + 0.18, y0 + w + 0.3)
        x = x0
        for segment in self.segments:
            cell = segment.cell
            extent = segment.width
            x = snap(x, 0.01)
            if self.mirrored:
                place(cell, x + extent, y0, db.DTrans.M90)
                strips = [x + extent - s for s in segment.strips]
                fingers = [(x + extent - b, x + extent - a) for a, b in segment.fingers]
            else:
                place(cell, x, y0)
                strips = [x + s for s in segment.strips]
                fingers = [(x + a, x + b) for a, b in segment.fingers]
            strips.sort()
            fingers.sort()

            # gate bar over the finger ends, one contact per finger; a finger narrower than
            # its contact's poly enclosure gets the bar widened beyond it
            poly_left, poly_right = fingers[0][0], fingers[-1][1]
            if fingers[0][1] - fingers[0][0] < 0.3:
                poly_left, poly_right = poly_left - 0.1, poly_right + 0.1
            rect("GatPoly", poly_left, y0 + w + 0.18, poly_right, y0 + w + 0.68)
            for a, b in fingers:
                c = (a + b) / 2
                rect("Cont", c - 0.08, y0 + w + 0.345, c + 0.08, y0 + w + 0.505)
            bar_left = fingers[0][0] + (fingers[0][1] - fingers[0][0]) / 2 - 0.13
            bar_right = fingers[-1][0] + (fingers[-1][1] - fingers[-1][0]) / 2 + 0.13
            if segment.dummy:
                rect("Metal1", strips[0] - 0.08, y0 + w - 0.4, strips[-1] + 0.08, y0 + w + 0.555)
            else:
                rect("Metal1", bar_left, y0 + w + 0.295, bar_right, y0 + w + 0.555)
                middle = fingers[len(fingers) // 2]
                stub = (middle[0] + middle[1]) / 2
                g = gate_y[segment.gate]
                rect("Metal1", stub - VIA_PAD / 2, y0 + w + 0.295, stub + VIA_PAD / 2,
                     g + VIA_PAD / 2)
                rect("Via1", stub - VIA / 2, g - VIA / 2, stub + VIA / 2, g + VIA / 2)

            # strip nets run from the instance's first strip
            for net, sx in zip(segment.strip_nets, sorted(strips, reverse=self.mirrored)):
                ty = track_y[net]
                rect("Metal1", sx - VIA_PAD / 2, ty - VIA_PAD / 2, sx + VIA_PAD / 2, ty + VIA_PAD / 2)
                rect("Via1", sx - VIA / 2, ty - VIA / 2, sx + VIA / 2, ty + VIA / 2)
            x += extent + SEGMENT_GAP

        for net, y in track_y.items():
            # an inner node of a stack stays in its row
            bus.track(net, y, span[0], span[1], self.sides if net in BUS else ())
        for net, y in gate_y.items():
            bus.track(net, y, span[0], span[1], self.sides)


class Group:
    """Rows stacked between tap strips, closed by a tap ring."""

    def __init__(self, rows, well=False, rail="VSS", sides=("L", "R")):
        self.rows, self.well, self.rail, self.sides = rows, well, rail, sides
        self.inner_width = max(r.width for r in rows)
        self.width = self.inner_width + 2 * (TAP_HEIGHT + TAP_GAP)
        self.height = TAP_HEIGHT + sum(TAP_GAP + r.height + TAP_HEIGHT for r in rows)

    def tap(self, x, y, w, h):
        kind = "ntap1" if self.well else "ptap1"
        cell = device(kind, {"w": f"{snap(w, 0.01):g}u", "l": f"{snap(h, 0.01):g}u"})
        place(cell, x, y)

    def draw(self, x0, y0):
        x0, y0 = snap(x0, 0.01), snap(y0, 0.01)
        x1 = x0 + self.width
        span = (x0, x1)
        y = y0
        tap_rows = [y]
        for row in self.rows:
            y += TAP_HEIGHT + TAP_GAP
            row.sides = self.sides
            row.draw(snap(x0 + TAP_HEIGHT + TAP_GAP + (self.inner_width - row.width) / 2, 0.01), y, span)
            y += row.height
            tap_rows.append(y)
        for ty in tap_rows:
            self.tap(x0, ty, self.width, TAP_HEIGHT)
            bus.track(self.rail, ty + TAP_HEIGHT / 2, x0, x1, self.sides)
            for vx in (x0 + 0.5, x1 - 0.5):
                rect("Via1", vx - VIA / 2, ty + 0.5 - VIA / 2, vx + VIA / 2, ty + 0.5 + VIA / 2)
        for low, high in zip(tap_rows, tap_rows[1:]):
            for tx in (x0, x1 - TAP_HEIGHT):
                self.tap(tx, low + TAP_HEIGHT + RING_GAP, TAP_HEIGHT, high - low - TAP_HEIGHT - 2 * RING_GAP)
        if self.well:
            rect("NWell", x0 - 0.5, y0 - 0.5, x1 + 0.5, y0 + self.height + 0.5)
        return y0 + self.height


# load and stage-2 PMOS: MP3 and MP4 cross-coupled at the centre, MP5 on both sides
def load_row(inner, mirrored):
    half = MP5_UNITS // 4
    mp5 = [unit_segment("pmos", LOAD_FINGERS, LOAD_L, "VDD", "OUT", "O1") for _ in range(half)]
    mp5b = [unit_segment("pmos", LOAD_FINGERS, LOAD_L, "VDD", "OUT", "O1") for _ in range(half)]
    centre = [unit_segment("pmos", LOAD_SEGMENT_FINGERS, LOAD_L, "VDD", drain, "D1")
              for drain in inner]
    edge = dummy("pmos", LOAD_L, "VDD")
    return Row([edge] + mp5 + centre + mp5b + [edge], mirrored)


# power-down holds on D1 and O1, side by side in the load's well
def hold_row():
    return Row([Segment(mos("pmos", 1, HOLD_L, HOLD_W), "VDD", drain, "ENI") for drain in ("D1", "O1")],
               finger_w=HOLD_W)


# input quad: A1 B1 B2 A2 over A2 B2 B1 A1, each device two segments about the centre
INPUTS = {"MA1": ("SA", "D1", "INN"), "MA2": ("SA", "O1", "INP"),
          "MB1": ("SB", "D1", "FB"), "MB2": ("SB", "O1", "REF")}


def input_row(order, mirrored):
    segments = [unit_segment("nmos", INPUT_SEGMENT_FINGERS, INPUT_L, *INPUTS[name])
                for name in order]
    edge = dummy("nmos", INPUT_L, "VSS")
    return Row([edge] + segments + [edge], mirrored)


def mn8_rows():
    segments = MN8_FINGERS // INPUT_SEGMENT_FINGERS
    rows = []
    for index in range(segments // MN8_SEGMENTS_PER_ROW):
        units = [unit_segment("nmos", INPUT_SEGMENT_FINGERS, MN8_L, "S8", "OUT", "REF")
                 for _ in range(MN8_SEGMENTS_PER_ROW)]
        edge = dummy("nmos", MN8_L, "VSS")
        rows.append(Row([edge] + units + [edge], index % 2 == 1))
    return rows


# one Un: lower and upper device in one diffusion, sharing the inner node's middle strip
def sink_unit(drain, inner):
    lower = ["VSS", inner] * ((SINK_FINGERS + 1) // 2)
    upper = [inner, drain] * ((SINK_FINGERS + 1) // 2)
    cell = mos("nmos", 2 * SINK_FINGERS, SINK_L)
    return Segment(cell, "VSS", drain, "NB", strip_nets=lower[:SINK_FINGERS] + upper)


# a unit's power-down cut: two minimum-length fingers in series in one diffusion, from the
# leg's net through the inner node to the unit's drain
def cut_pair(leg, inner, drain):
    return Segment(mos("nmos", 2, CUT_L), leg, drain, "ENI", strip_nets=[leg, inner, drain])


# tails A1 B1 over B2 A2, the lower row mirrored, each unit's cut on its outer side, then the
# MN7 sink units at the same pitch
def sink_rows():
    edge = dummy("nmos", SINK_L, "VSS")
    rows = [Row([edge, cut_pair("SA", "KTA1", "DTA1"), sink_unit("DTA1", "TA1"),
                 sink_unit("DTB1", "TB1"), cut_pair("SB", "KTB1", "DTB1"), edge]),
            Row([edge, cut_pair("SB", "KTB2", "DTB2"), sink_unit("DTB2", "TB2"),
                 sink_unit("DTA2", "TA2"), cut_pair("SA", "KTA2", "DTA2"), edge], True)]
    for index, first in enumerate(range(0, MN7_UNITS, MN7_UNITS_PER_ROW)):
        count = min(MN7_UNITS_PER_ROW, MN7_UNITS - first)
        units = [sink_unit("D7", "T7") for _ in range(count)]
        cuts = [cut_pair("S8", "K7", "D7") for _ in range(count)]
        rows.append(Row([edge, cuts[0]] + units + cuts[1:] + [edge], index % 2 == 0))
    return rows


# CT switches: drain CX, source CZ or REF
def switch_row(kind, gates):
    segments = [Segment(mos(kind, SWITCH_FINGERS, SWITCH_L, SWITCH_W / SWITCH_FINGERS),
                        source, "CX", gate) for source, gate in zip(("CZ", "REF"), gates)]
    return Row(segments, finger_w=SWITCH_W / SWITCH_FINGERS)


def cap_drop(x, y_plate_top, y_pad, net="O1"):
    # top plates drop from TopMetal1 to an M4 strap in the gap above the caps
    rect("TopMetal1", x - 1.0, y_plate_top - 1.0, x + 1.0, y_pad + 1.0)
    rect("TopVia1", x - 0.21, y_pad - 0.21, x + 0.21, y_pad + 0.21)
    rect("Metal5", x - 1.0, y_pad - 1.0, x + 1.0, y_pad + 1.0)
    rect("Metal4", x - 1.0, y_pad - 1.0, x + 1.0, y_pad + 1.0)
    for dx in (-0.5, 0.5):
        for dy in (-0.5, 0.5):
            rect("Via4", x + dx - VIA / 2, y_pad + dy - VIA / 2, x + dx + VIA / 2, y_pad + dy + VIA / 2)
    bus.strap(net, y_pad, x)


def plate_tab(x, y_edge, net):
    # bottom plate: a Metal5 tab with Via4 cuts down to an M4 strap
    y = y_edge - 3.0
    rect("Metal5", x - 2.0, y - 2.0, x + 2.0, y_edge)
    rect("Metal4", x - 2.0, y - 2.0, x + 2.0, y + 2.0)
    for dx in (-1.0, 0.0, 1.0):
        for dy in (-1.0, 0.0, 1.0):
            rect("Via4", x + dx - VIA / 2, y + dy - VIA / 2, x + dx + VIA / 2, y + dy + VIA / 2)
    bus.strap(net, y, x)


def main():
    # the sink rows reach the bus on the right only, leaving room on their left for CC,
    # the CT switches and RZ
    groups = [
        Group([hold_row(), load_row(("D1", "O1"), False), load_row(("O1", "D1"), True)], well=True,
              rail="VDD"),
        Group([input_row(("MA1", "MB1", "MB2", "MA2"), False),
               input_row(("MA2", "MB2", "MB1", "MA1"), True)]),
        Group(mn8_rows()),
    ]
    sinks = Group(sink_rows(), sides=("R",))
    column = max(g.width for g in groups + [sinks])
    bus.place(0.0, column)

    sinks.draw(column - sinks.width, 0.0)
    y = sinks.height + GROUP_GAP
    for group in reversed(groups):
        group.draw((column - group.width) / 2, y)
        y += group.height + GROUP_GAP

    # ENI reaches only the hold row: its spines rise above the arrays, where its pin has room
    for side in ("L", "R"):
        if (side, "ENI") in bus.reach:
            bus.touch(side, "ENI", y)

    cap = device("cmim", {"w": f"{CAP_SIDE:g}u", "l": f"{CAP_SIDE:g}u"})
    middle = CAP_SIDE / 2

    # CC at the top of the sinks' left, its O1 drop above it
    cc_x = 1.0
    cc_y = sinks.height - 8.0 - 0.6 - CAP_SIDE
    assert cc_x + CAP_SIDE + 0.6 + 1.0 < column - sinks.width
    place(cap, cc_x, cc_y)
    cap_drop(cc_x + 6.0, cc_y + CAP_SIDE, cc_y + CAP_SIDE + 4.6)
    plate_tab(cc_x + 8.0, cc_y - 0.6, "CZ")

    # switches and RZ under CC
    switches_n = Group([switch_row("nmos", ("TON", "TONB"))], sides=("L",))
    switches_p = Group([switch_row("pmos", ("TONB", "TON"))], well=True, rail="VDD", sides=("L",))
    y = cc_y - 0.6 - 8.0 - switches_n.height
    switches_n.draw(0.0, y)
    y -= GROUP_GAP + switches_p.height
    switches_p.draw(0.0, y)
    rz = device("rppd", {"w": f"{RZ_W:g}u", "l": f"{RZ_L:g}u"})
    rz_x = max(switches_n.width, switches_p.width) + 4.0
    rz_y = cc_y - 0.6 - 6.0 - RZ_L
    assert rz_y > 2.0
    place(rz, rz_x, rz_y)
    for net, head in (("CZ", rz_y - 0.28), ("OUT", rz_y + RZ_L + 0.28)):
        rect("Metal1", rz_x + 1.0 - VIA_PAD / 2, head - 0.15, rz_x + 1.0 + VIA_PAD / 2, head + 0.15)
        rect("Via1", rz_x + 1.0 - VIA / 2, head - VIA / 2, rz_x + 1.0 + VIA / 2, head + VIA / 2)
        bus.track(net, head, rz_x, rz_x + 2.0, ("L",))

    # CT as two rows of two of CC's unit over the sink array, which reaches no higher than
    # Metal3: one Metal5 bottom plate, top plates joined on TopMetal1, the O1 drop above
    columns = CT_UNITS // 2
    block = columns * CAP_PITCH - (CAP_PITCH - CAP_SIDE)
    ct_x0 = snap(column - sinks.width + (sinks.width - block) / 2, 0.01)
    ct_y0 = 6.0
    ct_x = [ct_x0 + i * CAP_PITCH for i in range(columns)]
    ct_y = [ct_y0 + j * CAP_PITCH for j in range(2)]
    assert ct_x0 > cc_x + CAP_SIDE + 0.6 + 1.0 and ct_y[-1] + CAP_SIDE + 5.6 < cc_y + CAP_SIDE
    for x in ct_x:
        for y in ct_y:
            place(cap, x, y)
    rect("Metal5", ct_x[0] - 0.6, ct_y[0] - 0.6, ct_x[-1] + CAP_SIDE + 0.6, ct_y[-1] + CAP_SIDE + 0.6)
    for y in ct_y:
        rect("TopMetal1", ct_x[0] + middle - 1.0, y + middle - 1.0, ct_x[-1] + middle + 1.0,
             y + middle + 1.0)
    rect("TopMetal1", ct_x[0] + middle - 1.0, ct_y[0] + middle - 1.0, ct_x[0] + middle + 1.0,
         ct_y[-1] + middle + 1.0)
    cap_drop(ct_x[0] + 6.0, ct_y[-1] + CAP_SIDE, ct_y[-1] + CAP_SIDE + 4.6)
    plate_tab(ct_x[0] + 8.0, ct_y[0] - 0.6, "CX")

    bus.draw()
    sheet.write(OUTPUT)


if __name__ == "__main__":
    main()
