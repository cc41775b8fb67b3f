"""yelta_bias: the reference diode, the NB filter, EN's pull-down and decode, and the NB clamp.

One column, from the bottom: the diode (one Un, drawn as layout/core.py draws a tail unit) in its
tap ring; above it, side by side, the filter resistor in series rppd segments, the pull-down, clamp
and decode, and the filter MIM. The logic is drawn in its own axes (rows along x) and turned so that
its rows run up the column. Ports are Metal3 pins on the column's edges: IBIAS at the bottom, the
others at the top."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import VIA, VIA_PAD, Sheet, db, snap  # noqa: E402

OUTPUT = os.path.join("build", "gds", "yelta_bias.gds")

# device units, as in ip/yelta_bias.spice
FINGER_W = 10.0          # the tails' finger
SINK_L = 10.0
SINK_FINGERS = 3         # per device of the Un stack
RES_W = 1.2
RES_SEGMENTS = 7         # 230 um of rppd in 7 series segments, each shorter than the MIM beside it
RES_L = 32.855
RES_PITCH = 1.8
CAP_SIDE = 36.5
PD_W = 0.3               # pull-down: four 0.3/10 um in series, two fingers a diffusion
PD_L = 10.0
PD_HALF = 2
INV_L = 0.13
INV_NW = 1.0
INV_PW = 2.0
CLAMP_W = 1.0
CLAMP_L = 1.0

# drawing grid, as in layout/core.py
TAP = 1.0
TAP_GAP = 0.6
RING_GAP = 0.4
TRACK_W = 0.36
PIN_W = 1.0
PIN_H = 2.0

sheet = Sheet("yelta_bias")


class Frame:
    """Drawing in a block's own axes, mapped into the top cell by one transformation."""

    def __init__(self, trans=db.DTrans()):
        self.trans = trans

    def point(self, x, y):
        p = self.trans * db.DPoint(x, y)
        return snap(p.x), snap(p.y)

    def rect(self, name, x1, y1, x2, y2):
        box = self.trans * db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        sheet.rect(name, box.left, box.bottom, box.right, box.top)

    def layer_rect(self, number, x1, y1, x2, y2):
        # a layer that draw.LAYERS does not name (SalBlock, EXTBlock)
        box = self.trans * db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        sheet.top.shapes(sheet.layout.layer(number, 0)).insert(box)

    def place(self, cell, x, y):
        trans = self.trans * db.DTrans(db.DVector(snap(x, 0.01), snap(y, 0.01)))
        sheet.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def cut(self, name, x, y, size=VIA):
        self.rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pad(self, metal, x, y, w=VIA_PAD, h=None):
        h = w if h is None else h
        self.rect(metal, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def stack(self, x, y, bottom, top, pads=0.4):
        """Single cuts from Metal(bottom) up to Metal(top); pads large enough for the metals'
        minimum area where nothing else covers them."""
        for level in range(bottom, top + 1):
            self.pad(f"Metal{level}", x, y, VIA_PAD if level == bottom else pads)
        for level in range(bottom, top):
            self.cut(f"Via{level}", x, y)

    def hline(self, metal, x1, x2, y, w=TRACK_W):
        self.rect(metal, x1, y - w / 2, x2, y + w / 2)

    def vline(self, metal, x, y1, y2, w=TRACK_W):
        self.rect(metal, x - w / 2, y1, x + w / 2, y2)

    def tap(self, kind, x, y, w, h):
        self.place(sheet.device(kind, {"w": f"{snap(w, 0.01):g}u", "l": f"{snap(h, 0.01):g}u"}), x, y)

    def gate_contacts(self, fingers, y_edge, below=False):
        """The core's gate bar over the finger ends beyond y_edge (the active's top, or its bottom
        with below): poly bar, one contact per finger, Metal1 bar; returns the finger centres."""
        s = -1 if below else 1
        self.rect("GatPoly", fingers[0][0], y_edge + s * 0.18, fingers[-1][1], y_edge + s * 0.68)
        centres = [(a + b) / 2 for a, b in fingers]
        for c in centres:
            self.rect("Cont", c - 0.08, y_edge + s * 0.345, c + 0.08, y_edge + s * 0.505)
        self.rect("Metal1", centres[0] - 0.13, y_edge + s * 0.295, centres[-1] + 0.13, y_edge + s * 0.555)
        return centres


def mos(kind, w, length, fingers=1):
    return sheet.device(kind, {"w": f"{w:g}u", "l": f"{length:g}u", "ng": str(fingers)})


def geometry(cell, x):
    """Source/drain strip centres and gate finger spans of a MOS PCell placed at x."""
    metal = [s.dbbox() for s in cell.shapes(sheet.layer("Metal1")).each() if s.is_box()]
    strips = sorted({round(x + (b.left + b.right) / 2, 3) for b in metal})
    poly = [s.dbbox() for s in cell.shapes(sheet.layer("GatPoly")).each() if s.is_box()]
    fingers = sorted({(round(x + b.left, 3), round(x + b.right, 3)) for b in poly})
    return strips, fingers


top = Frame()


def diode_band(x0, y0, width):
    """One Un as layout/core.py's sink_unit: lower and upper device in one diffusion sharing the
    inner node's middle strip, 10 um fingers, L 10 um, gate bar on top, unmirrored as the first
    tail row; in a ptap ring. Drain and gate are IBIAS."""
    unit = mos("nmos", 2 * SINK_FINGERS * FINGER_W, SINK_L, 2 * SINK_FINGERS)
    ux, uy = x0 + TAP + TAP_GAP, y0 + TAP + TAP_GAP
    top.place(unit, ux, uy)
    strips, fingers = geometry(unit, ux)
    lower = ["VSS", "T0"] * ((SINK_FINGERS + 1) // 2)
    upper = ["T0", "IBIAS"] * ((SINK_FINGERS + 1) // 2)
    nets = lower[:SINK_FINGERS] + upper
    assert len(nets) == len(strips)

    w = FINGER_W
    step = (w - 1.2) / 2
    track = {"VSS": uy + 0.6, "T0": uy + 0.6 + step, "IBIAS": uy + 0.6 + 2 * step}
    gate_y = uy + w + 1.3
    centres = top.gate_contacts(fingers, uy + w)
    stub = centres[len(centres) // 2]
    top.rect("Metal1", stub - VIA_PAD / 2, uy + w + 0.295, stub + VIA_PAD / 2, gate_y + VIA_PAD / 2)
    top.cut("Via1", stub, gate_y)
    for net, sx in zip(nets, strips):
        top.pad("Metal1", sx, track[net])
        top.cut("Via1", sx, track[net])

    # ring: rows below and above, sides between, joined on Metal1
    x1 = x0 + width
    row_top = uy + w + 1.3 + 0.8
    top.tap("ptap1", x0, y0, width, TAP)
    top.tap("ptap1", x0, row_top, width, TAP)
    for tx in (x0, x1 - TAP):
        top.tap("ptap1", tx, y0 + TAP + RING_GAP, TAP, row_top - y0 - TAP - 2 * RING_GAP)
        top.rect("Metal1", tx + 0.21, y0 + 0.5, tx + TAP - 0.21, row_top + 0.5)

    # Metal2 tracks: VSS to the ring's sides, T0 across its strips; IBIAS is joined in main()
    sides = (x0 + TAP / 2, x1 - TAP / 2)
    top.hline("Metal2", sides[0] - 0.3, sides[1] + 0.3, track["VSS"])
    for vx in sides:
        top.cut("Via1", vx, track["VSS"])
    t0 = [sx for net, sx in zip(nets, strips) if net == "T0"]
    top.hline("Metal2", t0[0] - 0.3, t0[-1] + 0.3, track["T0"])
    return {"top": row_top + TAP, "tap_y": row_top + TAP / 2,
            "ibias_drain": (max(sx for net, sx in zip(nets, strips) if net == "IBIAS"), track["IBIAS"]),
            "ibias_gate": (stub, gate_y)}


def resistor_band(x0, y0):
    """The filter resistor as RES_SEGMENTS series rppd segments, joined head to head in Metal1
    alternately at the top and the bottom; IBIAS at the first's bottom head, NB at the last's
    top head (an odd count). pSD, SalBlock and EXTBlock are filled between the segments."""
    assert RES_SEGMENTS % 2 == 1
    cell = sheet.device("rppd", {"w": f"{RES_W:g}u", "l": f"{RES_L:g}u"})
    xs = [snap(x0 + i * RES_PITCH, 0.01) for i in range(RES_SEGMENTS)]
    for x in xs:
        top.place(cell, x, y0)
    bottom, upper = (y0 - 0.43, y0 - 0.13), (y0 + RES_L + 0.13, y0 + RES_L + 0.43)
    for i in range(RES_SEGMENTS - 1):
        low, high = upper if i % 2 == 0 else bottom
        top.rect("Metal1", xs[i] + 0.02, low, xs[i + 1] + 1.18, high)
    left, right = xs[0] - 0.2, xs[-1] + RES_W + 0.2
    top.rect("pSD", xs[0] - 0.18, y0 - 0.61, xs[-1] + RES_W + 0.18, y0 + RES_L + 0.61)
    top.layer_rect(111, left, y0 - 0.61, right, y0 + RES_L + 0.61)   # EXTBlock
    top.layer_rect(28, left, y0, right, y0 + RES_L)                   # SalBlock
    return {"ibias": (xs[0] + RES_W / 2, sum(bottom) / 2), "nb": (xs[-1] + RES_W / 2, sum(upper) / 2),
            "right": right}


def cap_drop(x, y, plate_left):
    """The MIM's top plate (NB) leaves on a TopMetal1 bar to the left, down to Metal3 at (x, y)
    through 2 x 2 pads, as layout/core.py's cap_drop."""
    top.rect("TopMetal1", x - 1.0, y - 1.0, plate_left + 0.8, y + 1.0)
    top.cut("TopVia1", x, y, 0.42)
    for metal in ("Metal5", "Metal4", "Metal3"):
        top.pad(metal, x, y, 2.0)
    for via in ("Via4", "Via3"):
        for dx in (-0.5, 0.5):
            for dy in (-0.5, 0.5):
                top.cut(via, x + dx, y + dy)


def logic_block(f, length, nb_y):
    """In the block's axes (x along the rows, y across them): ptap row; NMOS row of pull-down half
    A, clamp and the inverters' NMOS; NWell with the inverters' PMOS on the same gate lines and the
    ntap row; pull-down half B with its gates toward the ntap row; ptap row. Pin spines run along x
    to the block's far end; nb_y is the y of the NB spine beside the block. Returns the spines."""
    yn = TAP + TAP_GAP
    yp = yn + 3.0
    y_ntap = yp + INV_PW + 0.8
    well_top = y_ntap + TAP + 0.3
    yb = well_top + 0.9
    y_tap2 = yb + PD_W + 1.0
    f.tap("ptap1", 0.3, 0.0, length - 0.6, TAP)
    f.tap("ptap1", 0.3, y_tap2, length - 0.6, TAP)
    f.tap("ntap1", 0.3, y_ntap, length - 0.6, TAP)
    f.rect("NWell", 0.0, yp - 0.6, length, well_top)
    vss_y, vdd_y, vss2_y = TAP / 2, y_ntap + TAP / 2, y_tap2 + TAP / 2

    # pull-down: EN - PE1 - PE2 in half A, PE2 - PE3 - VSS in half B, gates on VDD
    half = mos("nmos", PD_HALF * PD_W, PD_L, PD_HALF)
    px = TAP + TAP_GAP
    f.place(half, px, yn)
    f.place(half, px, yb)
    strips, fingers = geometry(half, px)
    fingers = [g for g in fingers if g[1] - g[0] > 1.0]
    for sx in strips:   # each strip long enough for Metal1's minimum area
        f.rect("Metal1", sx - 0.08, yn - 0.4, sx + 0.08, yn + PD_W)
        f.rect("Metal1", sx - 0.08, yb, sx + 0.08, yb + PD_W + 0.4)
    pe2, _, en_x = strips
    vss_b = strips[-1]
    centres = f.gate_contacts(fingers, yn + PD_W)
    f.gate_contacts(fingers, yb, below=True)
    vdd_x = snap((centres[0] + centres[-1]) / 2, 0.01)
    f.vline("Metal1", vdd_x, yn + PD_W + 0.3, vdd_y, 0.3)
    f.vline("Metal1", vdd_x, vdd_y, yb - 0.3, 0.3)
    f.rect("Metal1", vss_b - 0.08, yb, vss_b + 0.08, vss2_y)
    for y in (yn + 0.15, yb + 0.15):
        f.pad("Metal1", pe2, y)
        f.cut("Via1", pe2, y)
    f.vline("Metal2", pe2, yn + 0.15 - VIA_PAD / 2, yb + 0.15 + VIA_PAD / 2)
    en_y = yn + 0.15
    f.pad("Metal1", en_x, en_y)
    f.cut("Via1", en_x, en_y)

    # clamp: source VSS, drain NB, gate ENB
    clamp = mos("nmos", CLAMP_W, CLAMP_L)
    cx = snap(px + geometry(half, 0.0)[0][-1] + 0.15 + 1.64, 0.01)
    f.place(clamp, cx, yn)
    (c_src, c_drn), c_fingers = geometry(clamp, cx)
    f.rect("Metal1", c_src - 0.08, vss_y, c_src + 0.08, yn + 0.5)
    c_gate = f.gate_contacts(c_fingers, yn + CLAMP_W)[0]
    drain_y = yn + 0.85
    f.stack(c_drn, drain_y, 1, 3)
    f.vline("Metal3", c_drn, nb_y - 0.5, drain_y + 0.2, 0.4)

    # inverters: NMOS below, PMOS above, one poly line each, input contact before it
    drains, inputs = [], []
    x = snap(c_drn + 2.0, 0.01)
    for _ in range(2):
        (src, drn), ((ga, gb),) = geometry(mos("nmos", INV_NW, INV_L), x)
        f.place(mos("nmos", INV_NW, INV_L), x, yn)
        f.place(mos("pmos", INV_PW, INV_L), x, yp)
        f.rect("GatPoly", ga, yn + INV_NW + 0.18, gb, yp - 0.18)
        in_x, in_y = x - 0.5, yn + 2.0
        f.rect("GatPoly", in_x, in_y - 0.1, gb, in_y + 0.1)
        f.pad("GatPoly", in_x, in_y, 0.36)
        f.cut("Cont", in_x, in_y, 0.16)
        f.pad("Metal1", in_x, in_y, 0.36)
        f.rect("Metal1", src - 0.08, vss_y, src + 0.08, yn + 0.5)
        f.rect("Metal1", src - 0.08, yp + INV_PW - 0.5, src + 0.08, vdd_y)
        f.rect("Metal1", drn - 0.08, yn, drn + 0.08, yp + INV_PW)
        drains.append(drn)
        inputs.append((in_x, in_y))
        x = snap(x + 2.5, 0.01)

    # EN: pull-down's drain to the first inverter's input, and its pin spine
    (in1_x, in1_y), (in2_x, in2_y) = inputs
    f.hline("Metal2", en_x - 0.15, in1_x + TRACK_W / 2, en_y)
    f.vline("Metal2", in1_x, en_y - TRACK_W / 2, in1_y + TRACK_W / 2)
    f.cut("Via1", in1_x, in1_y)
    f.cut("Via2", in1_x, en_y)
    # ENB: first inverter's drain to the clamp's gate and the second inverter's input
    f.rect("Metal1", c_gate - 0.13, yn + CLAMP_W + 0.295, drains[0] + 0.08, yn + CLAMP_W + 0.555)
    f.rect("Metal1", drains[0] - 0.08, in2_y - 0.15, in2_x, in2_y + 0.15)
    # ENI: second inverter's drain up to Metal3
    f.pad("Metal1", drains[1], in2_y)
    f.stack(drains[1], in2_y, 1, 3)

    # pin spines along x to the far end: (net, start x, y)
    tie_x = length - 3.0
    f.stack(tie_x, vss_y, 1, 3)
    f.stack(tie_x, vdd_y, 1, 3)
    spines = [("VSS", tie_x - 0.3, vss_y), ("EN", in1_x - 0.5, en_y), ("ENI", drains[1] - 0.5, in2_y),
              ("VDD", tie_x - 0.3, vdd_y)]
    return spines, c_drn, (0.0, y_tap2)


def main():
    unit_w = geometry(mos("nmos", 2 * SINK_FINGERS * FINGER_W, SINK_L, 2 * SINK_FINGERS), 0.0)[0][-1] + 0.15
    width = snap(2 * (TAP + TAP_GAP) + unit_w, 0.01)

    # diode
    diode = diode_band(0.0, 0.0, width)

    # filter resistor on the left, MIM on the right, the logic between them
    band = diode["top"] + 1.6
    res = resistor_band(2.0, band)
    cap = sheet.device("cmim", {"w": f"{CAP_SIDE:g}u", "l": f"{CAP_SIDE:g}u"})
    cap_x = snap(width - 0.4 - 0.6 - CAP_SIDE, 0.01)
    top.place(cap, cap_x, band)
    column_top = band + CAP_SIDE + 0.6

    # the MIM's bottom plate (VSS) down to the diode's ring
    plate_x = width - 1.2
    top.rect("Metal5", plate_x - 0.7, diode["tap_y"] - 0.4, cap_x + CAP_SIDE + 0.6, band - 0.6)
    for level in range(1, 6):
        top.pad(f"Metal{level}", plate_x, diode["tap_y"], 0.8)
    for level in range(1, 5):
        for dx in (-0.21, 0.21):
            for dy in (-0.21, 0.21):
                top.cut(f"Via{level}", plate_x + dx, diode["tap_y"] + dy)

    # logic: its x runs up the column from just above the diode, its y to the right
    logic_x = snap(res["right"] + 0.7, 0.01)
    logic_y = band - 0.6
    nb_x, nb_head = res["nb"]
    logic = Frame(db.DTrans(db.DTrans.M45, db.DVector(logic_x, logic_y)))
    spines, hop_x, tap_rows = logic_block(logic, column_top - logic_y, nb_x - logic_x)
    assert logic.point(0, 12.0)[0] < cap_x - 0.6
    # both its ptap rows join the diode's ring on Metal1
    for row_y in tap_rows:
        top.rect("Metal1", logic_x + row_y + 0.21, diode["tap_y"], logic_x + row_y + TAP - 0.21, logic_y + 1.0)

    # IBIAS: diode drain and gate tracks, the first segment's bottom head, and the pin's spine
    ib_x, ib_head = res["ibias"]
    for sx, sy in (diode["ibias_drain"], diode["ibias_gate"]):
        top.hline("Metal2", ib_x - TRACK_W / 2, sx + 0.3, sy)
    drain_y = diode["ibias_drain"][1]
    top.vline("Metal2", ib_x, drain_y - TRACK_W / 2, ib_head + VIA_PAD / 2)
    top.cut("Via1", ib_x, ib_head)
    top.cut("Via2", ib_x, drain_y)

    # NB: the last segment's top head, the MIM's top plate and the clamp's drain on one spine
    top.cut("Via1", nb_x, nb_head)
    top.pad("Metal2", nb_x, nb_head, 0.6, 0.4)
    top.cut("Via2", nb_x, nb_head)
    cap_drop(nb_x, nb_head - 4.5, cap_x)

    # pins on Metal3 at the column's edges
    box = sheet.top.dbbox()
    pins = [("IBIAS", ib_x, box.bottom, drain_y + 0.3, box.bottom)]
    pins.append(("NB", nb_x, logic.point(hop_x, 0.0)[1] - 0.2, box.top, box.top - PIN_H))
    for net, x, y in spines:
        gx, gy = logic.point(x, y)
        pins.append((net, gx, gy, box.top, box.top - PIN_H))
    for net, x, low, high, pin_y in pins:
        top.vline("Metal3", x, low, high, PIN_W)
        sheet.pin(net, "Metal3", x - PIN_W / 2, pin_y, x + PIN_W / 2, pin_y + PIN_H)

    sheet.write(OUTPUT)


main()
