import klayout.db as db

ACTIVE = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)

CELL = "rules_case"


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(CELL)

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top):
        self.box(ACTIVE, left, bottom, right, top)
        self.box(PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)

    def nplus(self, left, bottom, right, top):
        self.box(ACTIVE, left, bottom, right, top)

    def write(self, path):
        self.layout.write(str(path))
        return path


# held clean, so that a case tests one rule while the other is measured too
def clean_latchup(case):
    case.tie(-200, 0, -199, 1)
    case.nplus(-197, 0, -195, 1)


def clean_metal(case):
    case.box(METAL1, -200, 50, -199.84, 55)


def tie_at_distance(path, gap):
    case = Case()
    case.tie(0, 0, 1, 1)
    case.nplus(1 + gap, 0, 2 + gap, 1)
    clean_metal(case)
    return case.write(path)


def long_nplus_strip(path):
    case = Case()
    case.tie(0, 0, 1, 1)
    case.nplus(2, 0, 40, 1)
    clean_metal(case)
    return case.write(path)


def tie_ring(path):
    case = Case()
    case.tie(0, 0, 40, 1)
    case.tie(0, 39, 40, 40)
    case.tie(0, 1, 1, 39)
    case.tie(39, 1, 40, 39)
    case.nplus(5, 5, 35, 35)
    clean_metal(case)
    return case.write(path)


def nplus_in_nwell(path):
    case = Case()
    case.tie(0, 0, 1, 1)
    case.nplus(16, 0, 17, 1)
    case.nplus(100, 0, 101, 1)
    case.box(NWELL, 98, -2, 103, 3)
    clean_metal(case)
    return case.write(path)


def no_tie(path):
    case = Case()
    case.nplus(0, 0, 2, 2)
    clean_metal(case)
    return case.write(path)


def wide_neighbour(path, layer, width, gap, run):
    case = Case()
    case.box(layer, 0, 0, width, 10)
    narrow = 0.16 if layer == METAL1 else 0.2
    case.box(layer, width + gap, 4, width + gap + narrow, 4 + run)
    clean_latchup(case)
    return case.write(path)


def narrow_pair(path, gap):
    case = Case()
    case.box(METAL1, 0, 0, 0.2, 5)
    case.box(METAL1, 0.2 + gap, 0, 0.4 + gap, 5)
    clean_latchup(case)
    return case.write(path)


def very_wide_neighbour(path, gap):
    case = Case()
    case.box(METAL1, 0, 0, 12, 30)
    case.box(METAL1, 12 + gap, 7.5, 12.5 + gap, 22.5)
    clean_latchup(case)
    return case.write(path)


def topmetal2_neighbour(path, gap):
    case = Case()
    case.box(TOPMETAL2, 0, 0, 6, 60)
    case.box(TOPMETAL2, 6 + gap, 2.5, 8 + gap, 57.5)
    clean_latchup(case)
    clean_metal(case)
    return case.write(path)


def both_clean(path):
    case = Case()
    clean_latchup(case)
    clean_metal(case)
    case.box(METAL1, 0, 0, 0.4, 10)
    case.box(METAL1, 0.62, 4, 0.78, 6)
    return case.write(path)


def both_violated(path):
    case = Case()
    case.tie(0, 0, 1, 1)
    case.nplus(26, 0, 27, 1)
    case.box(METAL1, 0, 50, 0.4, 60)
    case.box(METAL1, 0.6, 54, 0.76, 56)
    return case.write(path)


def metal_only(path):
    case = Case()
    clean_metal(case)
    return case.write(path)


def latchup_only(path):
    case = Case()
    clean_latchup(case)
    return case.write(path)


def two_top_cells(path):
    case = Case()
    clean_latchup(case)
    clean_metal(case)
    other = case.layout.create_cell("other")
    other.shapes(case.layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    return case.write(path)


def truncated(path):
    whole = both_clean(path.with_suffix(".whole.gds"))
    data = whole.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    return path


def garbage(path):
    # fixed bytes, no seed to keep
    path.write_bytes(bytes((index * 37 + 11) % 256 for index in range(4096)))
    return path


def ties_only(path):
    case = Case()
    case.tie(0, 0, 1, 1)
    clean_metal(case)
    return case.write(path)
