"""Drawing primitives shared by the block scripts in layout/: the kit's PCell library, layers,
snapping, rectangles, via stacks, device cells and port pins. Each script owns one top cell."""
import os
import shutil
import sys
import tempfile

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"),
             os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402

# The kit's library writes each preprocessed cell module to a fixed name in the temporary
# directory, imports it and removes it. Two layout builds at once (signoff builds its faults in
# parallel) then remove each other's file, and the import fails. Each build gets its own directory.
_KIT_TMP = tempfile.mkdtemp(prefix="yelta-pycell-")
tempfile.tempdir = _KIT_TMP
try:
    import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
finally:
    tempfile.tempdir = None
    shutil.rmtree(_KIT_TMP, ignore_errors=True)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "pSD": (14, 0),
}

# cuts and their pads, as core.py draws them
VIA = 0.19
VIA_PAD = 0.29


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


class Sheet:
    """One top cell of a new layout, with the kit's device cells cached by their parameters."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.cells = {}

    def layer(self, name, purpose=0):
        number, _ = LAYERS[name]
        return self.layout.layer(number, purpose)

    def rect(self, name, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
        self.top.shapes(self.layer(name)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(self, cell, x, y, trans=db.DTrans.R0):
        self.top.insert(db.DCellInstArray(
            cell.cell_index(), db.DTrans(trans, db.DVector(snap(x, 0.01), snap(y, 0.01)))))

    def device(self, kind, params):
        """A kit PCell, e.g. device("nmos", {"w": "10u", "l": "8u", "ng": "2"}); strings only."""
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(kind, "SG13_dev", params)
        return self.cells[key]

    def via_stack(self, x, y, bottom, top_metal):
        """A single cut from Metal(bottom) to Metal(top_metal), pads on every metal between."""
        for level in range(bottom, top_metal + 1):
            self.rect(f"Metal{level}", x - VIA_PAD / 2, y - VIA_PAD / 2, x + VIA_PAD / 2, y + VIA_PAD / 2)
        for level in range(bottom, top_metal):
            self.rect(f"Via{level}", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def pin(self, net, metal, x1, y1, x2, y2):
        """A port: pin box (purpose 2) and text (purpose 25) on the metal it lies on, in the top cell."""
        number, _ = LAYERS[metal]
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layout.layer(number, 2)).insert(box)
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(net, db.DTrans(box.center())))

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"{self.top.name} {box.width():.1f} x {box.height():.1f} um")
        return box
