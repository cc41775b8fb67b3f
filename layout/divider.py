"""yelta_divider: the gain-setting divider of ip/yelta_divider.spice as one row of rppd units.

Columns, left to right, every unit the same orientation with its heads at y = 0 and y = 180 um:

    D  R2a R2b R2c R2d R2e  R1  R2f R2g R2h R2i  trim+D  D

R1 sits at the centre of the eleven resistor columns; the trim shares its column with a shorted
filler, so R2i sees poly beside it over its whole length like every other unit. The end dummies and
the filler have both heads on VSS, joined by Metal1 over their bodies to the ptap1 rows above and
below the row. The chain runs as a serpentine: bridges between neighbouring heads on Metal1
(track 1 on each side), R2e to R2f over R1 on Metal2 (bottom track 1), TAP from the trim's far head
to R1 on Metal2 (bottom track 2). Ports are Metal3 pins on the cell's edges: OUT and REF at the top,
TAP and VSS at the bottom. REF and TAP drop straight onto R1's heads through via arrays, so the
wiring in series with R1 (which counts nine times R2's in the ratio) stays near an ohm.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import VIA, Sheet, snap  # noqa: E402

OUTPUT = os.path.join("build", "gds", "yelta_divider.gds")

# units, as in ip/yelta_divider.spice
UNIT_W = 2.4
UNIT_L = 180.0
TRIM_L = 5.6

# the PCell's outline around its poly: SalBlock and EXTBlock 0.2 um either side, head pSD 0.61 um
# beyond the body's ends; each head is Metal1 from 0.13 to 0.43 um beyond its end, 0.02 um in
# from the sides
BLOCK = 0.2
HEAD_PSD = 0.61
HEAD_NEAR, HEAD_FAR = 0.13, 0.43
HEAD = (HEAD_NEAR + HEAD_FAR) / 2
HEAD_W = UNIT_W - 0.04
# columns 0.42 um apart between blocks (Sal.b; EXTB.b 0.31 and pSD.b 0.31 follow)
COLUMN_GAP = 0.42
PITCH = UNIT_W + 2 * BLOCK + COLUMN_GAP
# the filler starts 0.42 um of pSD above the trim's far head
FILLER_Y = snap(TRIM_L + HEAD_PSD + COLUMN_GAP + HEAD_PSD, 0.01)
FILLER_L = snap(UNIT_L - FILLER_Y, 0.01)

# tracks beyond the heads (from the heads' centres), tap rows beyond the tracks
TRACK_1 = 1.0
TRACK_2 = 2.2
PAD_Y = 0.8  # via arrays for the top pins, beyond track 1
TRACK_W = 0.5
DUMMY_STRAP_W = 1.0
TAP_GAP = 3.5
TAP_H = 1.0
PIN_W = 1.6
PIN_H = 2.0

# cut arrays: 0.19 um cuts 0.22 um apart (V1.b, V2.b; at most three rows, so V1.b1 does not
# apply), 0.05 um of metal around
CUT_SPACE = 0.22
CUT_PITCH = VIA + CUT_SPACE
CUT_ENCLOSURE = 0.05

# column: (net at the bottom head, net at the top head); None is a dummy on VSS
COLUMNS = [
    None,
    ("n1", "OUT"), ("n1", "n2"), ("n3", "n2"), ("n3", "n4"), ("n5", "n4"),
    ("TAP", "REF"),
    ("n5", "n6"), ("n7", "n6"), ("n7", "n8"), ("n9", "n8"),
    ("n9", "TAP"),  # the trim, its far head at TRIM_L
    None,
]
TRIM_COLUMN = 11
R1_COLUMN = 6
OUT_COLUMN = 1


def centre(column):
    return column * PITCH + UNIT_W / 2


def main():
    sheet = Sheet("yelta_divider")
    unit = sheet.device("rppd", {"w": f"{UNIT_W:g}u", "l": f"{UNIT_L:g}u"})
    trim = sheet.device("rppd", {"w": f"{UNIT_W:g}u", "l": f"{TRIM_L:g}u"})
    filler = sheet.device("rppd", {"w": f"{UNIT_W:g}u", "l": f"{FILLER_L:g}u"})

    bottom_head = -HEAD
    top_head = UNIT_L + HEAD
    b1, b2 = bottom_head - TRACK_1, bottom_head - TRACK_2
    t1 = top_head + TRACK_1
    t_pad = t1 + PAD_Y
    low_tap = bottom_head - TAP_GAP - TAP_H
    high_tap = top_head + TAP_GAP
    x_left = -BLOCK
    x_right = (len(COLUMNS) - 1) * PITCH + UNIT_W + BLOCK

    def strap(x, y_from, y_to, width=HEAD_W):
        """Metal1 from a head along its column."""
        sheet.rect("Metal1", x - width / 2, y_from, x + width / 2, y_to)

    def cuts(x, y, level, columns, rows):
        """An array of Via(level) cuts centred on (x, y), with Metal(level) and Metal(level + 1)
        around it."""
        width = columns * VIA + (columns - 1) * CUT_SPACE
        height = rows * VIA + (rows - 1) * CUT_SPACE
        x0, y0 = x - width / 2, y - height / 2
        for metal in (f"Metal{level}", f"Metal{level + 1}"):
            sheet.rect(metal, x0 - CUT_ENCLOSURE, y0 - CUT_ENCLOSURE, x0 + width + CUT_ENCLOSURE,
                       y0 + height + CUT_ENCLOSURE)
        for i in range(columns):
            for j in range(rows):
                cx, cy = x0 + i * CUT_PITCH, y0 + j * CUT_PITCH
                sheet.rect(f"Via{level}", cx, cy, cx + VIA, cy + VIA)

    def track(metal, x1, x2, y, width=TRACK_W):
        sheet.rect(metal, x1 - HEAD_W / 2, y - width / 2, x2 + HEAD_W / 2, y + width / 2)

    # the row
    for column, nets in enumerate(COLUMNS):
        x = column * PITCH
        if column == TRIM_COLUMN:
            sheet.place(trim, x, 0.0)
            sheet.place(filler, x, FILLER_Y)
            # filler: heads joined over its body and to the upper tap row
            strap(centre(column), FILLER_Y - HEAD, high_tap + TAP_H / 2, DUMMY_STRAP_W)
        else:
            sheet.place(unit, x, 0.0)
        if nets is None:
            # end dummy: both heads on VSS, joined over the body to both tap rows
            strap(centre(column), low_tap + TAP_H / 2, high_tap + TAP_H / 2, DUMMY_STRAP_W)

    # bottom side: bridges on Metal1 (track 1), R2e to R2f over R1 on Metal2 (track 1),
    # TAP from the trim's far head to R1 on Metal2 (track 2)
    for first in (1, 3, 8, 10):
        for column in (first, first + 1):
            strap(centre(column), b1, bottom_head)
        track("Metal1", centre(first), centre(first + 1), b1)
    for column in (5, 7):
        strap(centre(column), b1 - TRACK_W / 2, bottom_head)
        cuts(centre(column), b1, 1, 4, 1)
    track("Metal2", centre(5), centre(7), b1)
    strap(centre(R1_COLUMN), b2 - 0.35, bottom_head)
    cuts(centre(R1_COLUMN), b2, 1, 4, 2)
    cuts(centre(TRIM_COLUMN), TRIM_L + HEAD, 1, 5, 1)
    sheet.rect("Metal2", centre(TRIM_COLUMN) - HEAD_W / 2, b2, centre(TRIM_COLUMN) + HEAD_W / 2,
               TRIM_L + HEAD + 0.15)
    track("Metal2", centre(R1_COLUMN), centre(TRIM_COLUMN), b2, 0.7)

    # top side: bridges on Metal1 (track 1); OUT and REF rise to their pins
    for first in (2, 4, 7, 9):
        for column in (first, first + 1):
            strap(centre(column), top_head, t1)
        track("Metal1", centre(first), centre(first + 1), t1)

    # tap rows, the full width of the row
    tap = sheet.device("ptap1", {"w": f"{snap(x_right - x_left, 0.01):g}u", "l": f"{TAP_H:g}u"})
    for y in (low_tap, high_tap):
        sheet.place(tap, x_left, y)

    # pins on Metal3, touching the cell's top or bottom edge
    box = sheet.top.dbbox()
    y_bottom, y_top = box.bottom, box.top

    def pin(net, x, y_from, y_to):
        y1, y2 = min(y_from, y_to), max(y_from, y_to)
        assert y2 - y1 >= PIN_H, net
        sheet.rect("Metal3", x - PIN_W / 2, y1, x + PIN_W / 2, y2)
        sheet.pin(net, "Metal3", x - PIN_W / 2, y1, x + PIN_W / 2, y2)

    for net, column in (("OUT", OUT_COLUMN), ("REF", R1_COLUMN)):
        strap(centre(column), top_head, t_pad + 0.35)
        cuts(centre(column), t_pad, 1, 4, 2)
        cuts(centre(column), t_pad, 2, 3, 2)
        pin(net, centre(column), t_pad - 0.35, y_top)
    cuts(centre(R1_COLUMN), b2, 2, 3, 2)
    pin("TAP", centre(R1_COLUMN), b2 + 0.35, y_bottom)
    x_vss = (centre(2) + centre(3)) / 2
    for level in (1, 2):
        cuts(x_vss, low_tap + TAP_H / 2, level, 3, 1)
    pin("VSS", x_vss, y_bottom + PIN_H + 0.2, y_bottom)

    sheet.write(OUTPUT)


main()
