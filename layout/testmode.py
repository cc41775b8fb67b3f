"""yelta_testmode over the kit's PCells: the three transmission gates in one column pair (NMOS row
in the substrate, PMOS row in an NWell above it), each gate between the Metal3 spines of the two
nets it joins, the decode beside them in the same rows, and the TM pull-down across the top.
Pins of TAP, FB, OUT and TEST on the bottom edge, of TM, TON, TONB, VDD and VSS on the top edge."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import VIA, VIA_PAD, Sheet, snap  # noqa: E402

OUTPUT = os.path.join("build", "gds", "yelta_testmode.gds")

# device sizes, as in ip/yelta_testmode.spice
TG_L = 0.3
TG_FINGERS = 2
TG_W = {"TG_N": 12.0, "TG_T": 12.0, "TG_X": 16.0}
INV_L = 0.13
INV_WN = 1.0
INV_WP = 2.0
PD_W = 0.3
PD_L = 10.0

# drawing grid
SPINE_W = 1.0          # a Metal3 spine is as wide as the pin at its end
SPINE_GAP = 0.5        # spine to device, spine to spine
TAP_H = 1.0            # ntap1 1 um wide (NBL.a), ptap1 the same
TAP_GAP = 0.6
TRACK_W = 0.36         # Metal2 tracks
TRACK_PITCH = 0.8
WELL_MARGIN = 0.5      # NWell beyond the ntap row
PIN_H = 2.0
EDGE = 0.3             # spines reach past the tap rows, so pins touch the cell's edge

sheet = Sheet("yelta_testmode")
rect = sheet.rect


class Device:
    """A placed PCell: absolute strip centres, finger spans and the active's extent."""

    def __init__(self, cell, x, y):
        self.cell, self.x, self.y = cell, snap(x, 0.01), snap(y, 0.01)
        sheet.place(cell, self.x, self.y)
        metal = [s.dbbox() for s in cell.shapes(sheet.layer("Metal1")).each() if s.is_box()]
        poly = [s.dbbox() for s in cell.shapes(sheet.layer("GatPoly")).each() if s.is_box()]
        active = [s.dbbox() for s in cell.shapes(sheet.layer("Activ")).each() if s.is_box()]
        self.strips = sorted({round(self.x + (b.left + b.right) / 2, 3) for b in metal})
        self.fingers = sorted({(round(self.x + b.left, 3), round(self.x + b.right, 3)) for b in poly})
        self.h = max(b.height() for b in active)
        self.top = self.y + self.h

    def centres(self):
        return [(a + b) / 2 for a, b in self.fingers]


def mos(kind, w, l, ng=1):
    # the PCell draws a finger under 0.3 um that is no multiple of 10 nm without contacts
    finger = w / ng
    assert finger >= 0.3 or abs(finger * 100 - round(finger * 100)) < 1e-9, (kind, w, ng)
    return sheet.device(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})


def gate_bar(dev, above):
    """Poly pad beyond the active over every finger, a 0.16 um contact per finger, Metal1 over them.
    Returns the Metal1 bar's (bottom, top)."""
    c = dev.centres()
    left = min(dev.fingers[0][0], c[0] - 0.17)
    right = max(dev.fingers[-1][1], c[-1] + 0.17)
    if above:
        edge, sign = dev.top, 1
    else:
        edge, sign = dev.y, -1
    rect("GatPoly", left, edge + sign * 0.18, right, edge + sign * 0.68)
    for x in c:
        rect("Cont", x - 0.08, edge + sign * 0.345, x + 0.08, edge + sign * 0.505)
    rect("Metal1", c[0] - 0.13, edge + sign * 0.295, c[-1] + 0.13, edge + sign * 0.555)
    low, high = sorted((edge + sign * 0.295, edge + sign * 0.555))
    return low, high


def via1(x, y):
    rect("Metal1", x - VIA_PAD / 2, y - VIA_PAD / 2, x + VIA_PAD / 2, y + VIA_PAD / 2)
    rect("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def via2(x, y):
    rect("Via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


class Spines:
    """Vertical Metal3 wires, one a net, each ending in its pin on the top or bottom edge."""

    def __init__(self):
        self.x = {}
        self.reach = {}

    def centre(self, net):
        return self.x[net] + SPINE_W / 2

    def track(self, net, y, x_from, width=TRACK_W):
        """A Metal2 track from x_from across the spine of net, joined to it by a Via2."""
        left, right = self.x[net], self.x[net] + SPINE_W
        rect("Metal2", min(x_from, left), y - width / 2, max(x_from, right), y + width / 2)
        via2(self.centre(net), y)
        self.touch(net, y)

    def touch(self, net, y):
        low, high = self.reach.get(net, (y, y))
        self.reach[net] = (min(low, y), max(high, y))

    def draw(self, bottom, top, edges):
        for net, (low, high) in self.reach.items():
            x = self.x[net]
            if edges[net] == "bottom":
                low, high = bottom, high + 0.3
                pin = (bottom, bottom + PIN_H)
            else:
                low, high = low - 0.3, top
                pin = (top - PIN_H, top)
            rect("Metal3", x, low, x + SPINE_W, high)
            sheet.pin(net, "Metal3", x, pin[0], x + SPINE_W, pin[1])


spines = Spines()


def channel_tracks(dev, left_net, right_net, downward):
    """Source and drain of a two-finger switch: the outer strips to the left spine, the middle strip
    to the right one, on Metal2 tracks alternating along the fingers. The tracks start at the row's
    aligned edge (NMOS tops, PMOS bottoms), so that tracks of one net from the two sides of a spine
    lie on one grid and either meet or keep a pitch apart."""
    outer = (dev.strips[0], dev.strips[-1])
    middle = dev.strips[1]
    steps = int((dev.h - 0.9) / TRACK_PITCH + 1e-6) + 1
    for index in range(steps):
        y = dev.top - 0.45 - index * TRACK_PITCH if downward else dev.y + 0.45 + index * TRACK_PITCH
        y = snap(y)
        if index % 2 == 0:
            for sx in outer:
                via1(sx, y)
            spines.track(left_net, y, outer[1] + VIA_PAD / 2)
        else:
            via1(middle, y)
            spines.track(right_net, y, middle - VIA_PAD / 2)


def rail_tie(net, y):
    """A tap row's Metal1 up to its spine: Via1, a Metal2 piece across the spine, Via2."""
    x = spines.centre(net)
    via1(x, y)
    spines.track(net, y, x)


def main():
    # x: TAP | TG_N | FB | TG_T | OUT | TG_X | TEST | INV2 | TON | TONB | INV1 | TM | VDD | VSS
    tg_n = {name: mos("nmos", TG_W[name], TG_L, TG_FINGERS) for name in TG_W}
    tg_p = {name: mos("pmos", TG_W[name], TG_L, TG_FINGERS) for name in TG_W}
    inv_n = mos("nmos", INV_WN, INV_L)
    inv_p = mos("pmos", INV_WP, INV_L)
    pd = mos("nmos", 2 * PD_W, PD_L, 2)

    def width(cell):
        return max(s.dbbox().right for s in cell.shapes(sheet.layer("Activ")).each())

    x = EDGE
    columns = {}
    order = ["TAP", "TG_N", "FB", "TG_T", "OUT", "TG_X", "TEST", "INV2", "TON", "TONB", "INV1",
             "TM", "VDD", "VSS"]
    for item in order:
        if item.startswith("TG_"):
            columns[item] = x
            x += width(tg_n[item]) + SPINE_GAP
        elif item.startswith("INV"):
            columns[item] = x
            x += width(inv_n) + SPINE_GAP
        else:
            spines.x[item] = snap(x, 0.01)
            x += SPINE_W + SPINE_GAP
    right_edge = x - SPINE_GAP + EDGE

    # rows, bottom to top: ptap, NMOS (tops aligned), gate tracks, PMOS in the NWell (bottoms
    # aligned), ntap, the pull-down, ptap
    tallest = max(TG_W.values()) / TG_FINGERS
    y_ptap = 0.0
    n_top = y_ptap + TAP_H + TAP_GAP + tallest
    # gate tracks between the rows: each stub passes the other row's Metal1 bar at 0.18 um and more
    n_bar_top = n_top + 0.555
    ton_y = snap(n_bar_top + 0.18 + VIA_PAD / 2 + 0.03)
    tonb_y = snap(ton_y + TRACK_PITCH)
    p_bottom = snap(tonb_y + VIA_PAD / 2 + 0.18 + 0.555 + 0.02)
    y_ntap = p_bottom + tallest + TAP_GAP
    well_bottom = snap((n_top + p_bottom) / 2 + 0.2)
    well_top = y_ntap + TAP_H + WELL_MARGIN
    gate_net = {"TG_N": ("TONB", "TON"), "TG_T": ("TON", "TONB"), "TG_X": ("TON", "TONB")}
    track_y = {"TON": ton_y, "TONB": tonb_y}
    left_of = {"TG_N": ("TAP", "FB"), "TG_T": ("FB", "OUT"), "TG_X": ("OUT", "TEST")}

    # the three switches: NMOS gate contacts above, PMOS below; the NMOS stub rises from the first
    # finger and the PMOS stub falls from the last, so the two pass each other to their tracks
    for name in TG_W:
        h = TG_W[name] / TG_FINGERS
        n = Device(tg_n[name], columns[name], n_top - h)
        p = Device(tg_p[name], columns[name], p_bottom)
        channel_tracks(n, *left_of[name], downward=True)
        channel_tracks(p, *left_of[name], downward=False)
        n_low, _ = gate_bar(n, True)
        _, p_high = gate_bar(p, False)
        n_gate, p_gate = gate_net[name]
        xn, xp = n.centres()[0], p.centres()[-1]
        rect("Metal1", xn - VIA_PAD / 2, n_low, xn + VIA_PAD / 2, track_y[n_gate] + VIA_PAD / 2)
        via1(xn, track_y[n_gate])
        rect("Metal1", xp - VIA_PAD / 2, track_y[p_gate] - VIA_PAD / 2, xp + VIA_PAD / 2, p_high)
        via1(xp, track_y[p_gate])
    gates_from = columns["TG_N"]
    for net in ("TON", "TONB"):
        spines.track(net, track_y[net], gates_from)

    # decode: INV2 (TONB in, TON out) left of the TON spine, INV1 (TM in, TONB out) right of the
    # TONB spine, so each output runs straight to its spine; sources drop to the tap rows on Metal1
    for name, gate, out, source_first in (("INV2", "TONB", "TON", True), ("INV1", "TM", "TONB", False)):
        n = Device(inv_n, columns[name], n_top - INV_WN)
        p = Device(inv_p, columns[name], p_bottom)
        n_low, _ = gate_bar(n, True)
        _, p_high = gate_bar(p, False)
        xg = n.centres()[0]
        rect("Metal1", xg - VIA_PAD / 2, n_low, xg + VIA_PAD / 2, p_high)
        if gate == "TM":
            via1(xg, ton_y)
            spines.track("TM", ton_y, xg - VIA_PAD / 2)
        else:
            via1(xg, track_y[gate])
        source, drain = (0, 1) if source_first else (1, 0)
        for dev, rail_y in ((n, y_ptap + TAP_H / 2), (p, y_ntap + TAP_H / 2)):
            sx, dx = dev.strips[source], dev.strips[drain]
            rect("Metal1", sx - 0.08, min(rail_y, dev.y), sx + 0.08, max(rail_y, dev.top))
            yc = (dev.y + dev.top) / 2
            via1(dx, yc)
            spines.track(out, yc, dx - VIA_PAD / 2 if source_first else dx + VIA_PAD / 2)

    # tap rows across the column, the NWell over the PMOS row and its ntap row
    tap_x = WELL_MARGIN
    tap_w = snap(right_edge - 2 * WELL_MARGIN)
    ptap = sheet.device("ptap1", {"w": f"{tap_w:g}u", "l": f"{TAP_H:g}u"})
    ntap = sheet.device("ntap1", {"w": f"{tap_w:g}u", "l": f"{TAP_H:g}u"})
    sheet.place(ptap, tap_x, y_ptap)
    sheet.place(ntap, tap_x, y_ntap)
    rect("NWell", tap_x - WELL_MARGIN, well_bottom, tap_x + tap_w + WELL_MARGIN, well_top)

    # pull-down: two 2-finger cells, B over the ntap row, A over B with the gates joined in poly;
    # strips left to right A: PD2 PD1 TM, B: PD2 PD3 VSS; gates to VDD through B's bar and the ntap row
    pd_x = spines.centre("VSS") - (width(pd) - 0.15)
    assert pd_x >= tap_x
    y_b = snap(well_top + 0.4 + 0.68, 0.01)
    b = Device(pd, pd_x, y_b)
    a = Device(pd, pd_x, snap(y_b + b.h + 0.3, 0.01))
    _, b_high = gate_bar(b, False)
    c = b.centres()
    rect("Metal1", c[0] - 0.13, y_ntap + TAP_H / 2, c[-1] + 0.13, b_high)
    rect("Metal1", a.strips[0] - 0.08, b.y, a.strips[0] + 0.08, a.top)
    for dev in (a, b):
        m = dev.strips[1]
        rect("Metal1", m - 0.15, dev.y - 0.03, m + 0.15, dev.top + 0.03)
    for dev, net in ((a, "TM"), (b, "VSS")):
        s = dev.strips[-1]
        y = (dev.y + dev.top) / 2
        rect("Metal1", s - 0.2, dev.y, s + 0.2, dev.top)
        rect("Via1", s - VIA / 2, y - VIA / 2, s + VIA / 2, y + VIA / 2)
        spines.track(net, y, s + VIA_PAD / 2, width=dev.h)
    y_ptap_top = a.top + TAP_GAP
    sheet.place(ptap, tap_x, y_ptap_top)

    # rails: VSS on both ptap rows, VDD on the ntap row
    for net, y in (("VSS", y_ptap + TAP_H / 2), ("VSS", y_ptap_top + TAP_H / 2), ("VDD", y_ntap + TAP_H / 2)):
        rail_tie(net, y)

    edges = {net: "bottom" for net in ("TAP", "FB", "OUT", "TEST")}
    edges.update({net: "top" for net in ("TM", "TON", "TONB", "VDD", "VSS")})
    spines.draw(y_ptap - EDGE, y_ptap_top + TAP_H + EDGE, edges)
    sheet.write(OUTPUT)


main()
