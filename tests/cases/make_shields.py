# ---------------------------------------------------------------------------
# make_shields.py    shielded array test layouts for the shield check
# ---------------------------------------------------------------------------
# A 2 x 2 array of MiM units drawn like cap_unit: 4 um plates, 1.34 um
# necks, a metal3 channel with a metal4 trunk between the rows, a spine
# over the right side of the ring and an exit cell above it. Each case
# changes one thing. Coordinates are um.

import sys
from pathlib import Path

import klayout.db as kdb

M2 = (69, 20)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
CAPM = (89, 44)
M3_LABEL = (70, 5)

SIZE = 6.68
PITCH = 7.88
X_END = PITCH + SIZE           # 14.56
RING = ((-2.0, -2.0, 16.96, 0.0), (-2.0, 14.56, 16.96, 16.56),
        (-2.0, 0.0, 0.0, 14.56), (14.56, 0.0, 16.96, 14.56))
CHANNEL = (0.0, 6.68, X_END, 7.88)
TRUNK = (3.14, 7.08, 16.26, 7.48)
SPINE = (15.46, 7.08, 16.26, 16.56)
EXIT_AT = (15.46, 16.56)
UNITS = ((0.0, 0.0), (PITCH, 0.0), (0.0, PITCH), (PITCH, PITCH))


class Drawing:
    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("TOP")
        self.shield = kdb.Region()

    def cell(self, name):
        return self.layout.create_cell(name)

    def box(self, cell, layer, left, bottom, right, top):
        cell.shapes(self.layout.layer(*layer)).insert(kdb.DBox(left, bottom, right, top))

    def label(self, text, x, y):
        self.top.shapes(self.layout.layer(*M3_LABEL)).insert(kdb.DText(text, x, y))

    def place(self, child, x, y):
        self.top.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(x, y)))

    def shield_box(self, left, bottom, right, top):
        self.shield.insert(kdb.DBox(left, bottom, right, top).to_itype(self.layout.dbu))

    def cut(self, left, bottom, right, top):
        self.shield -= kdb.Region(kdb.DBox(left, bottom, right, top).to_itype(self.layout.dbu))

    def write(self, path):
        self.top.shapes(self.layout.layer(*M3)).insert(self.shield)
        self.layout.write(str(path))


# --------------------------------------------------------------- leaf cells ---

def unit(drawing, name="UNIT", top_stub=0.40):
    cell = drawing.cell(name)
    drawing.box(cell, CAPM, 1.34, 1.34, 5.34, 5.34)
    drawing.box(cell, M3, 1.20, 1.20, 5.48, 5.48)
    drawing.box(cell, VIA3, 1.54, 1.54, 5.14, 5.14)
    drawing.box(cell, M4, 1.34, 1.34, 5.34, 5.34)
    half = top_stub / 2.0
    drawing.box(cell, M4, 3.34 - half, 5.34, 3.34 + half, 6.68)
    drawing.box(cell, M4, 3.14, 0.0, 3.54, 1.34)
    drawing.box(cell, M4, 0.0, 3.14, 1.34, 3.54)
    drawing.box(cell, M4, 5.34, 3.14, 6.68, 3.54)
    return cell


def exit_shapes(drawing, cell, x=0.0, y=0.0):
    drawing.box(cell, M4, x, y, x + 0.8, y + 1.3)
    drawing.box(cell, M3, x, y + 0.4, x + 0.8, y + 1.3)
    drawing.box(cell, VIA3, x + 0.2, y + 0.65, x + 0.6, y + 1.05)


# ------------------------------------------------------------------- array ---

def array(exit_in_cell=True, odd_unit=None, labels=("top", "VSS")):
    drawing = Drawing()
    plain = unit(drawing)
    wide = unit(drawing, "UNIT_WIDE", top_stub=0.50) if odd_unit is not None else plain
    for number, (x, y) in enumerate(UNITS):
        drawing.place(wide if number == odd_unit else plain, x, y)

    for box in RING + (CHANNEL,):
        drawing.shield_box(*box)
    drawing.box(drawing.top, M4, *TRUNK)
    drawing.box(drawing.top, M4, *SPINE)
    for x in (0.0, PITCH):
        drawing.box(drawing.top, M4, x + 3.14, 6.68, x + 3.54, 7.28)
        drawing.box(drawing.top, M4, x + 3.14, 7.28, x + 3.54, 7.88)

    if exit_in_cell:
        exit_cell = drawing.cell("TOP_exit")
        exit_shapes(drawing, exit_cell)
        drawing.place(exit_cell, *EXIT_AT)
    else:
        exit_shapes(drawing, drawing.top, *EXIT_AT)
    drawing.box(drawing.top, M3, EXIT_AT[0], EXIT_AT[1] + 0.4, EXIT_AT[0] + 0.8,
                EXIT_AT[1] + 1.3)
    if "top" in labels:
        drawing.label("top", EXIT_AT[0] + 0.4, EXIT_AT[1] + 0.85)
    if "VSS" in labels:
        drawing.label("VSS", -1.0, -1.0)
    return drawing


# ------------------------------------------------------------------- cases ---

def clean():
    return array()


def stub_shield_cut():
    # channel cut from the row edge to 0.30 um above it, under the first
    # unit's upper stub: 0.40 x 0.30 um of the stub lose their shield
    drawing = array()
    drawing.cut(2.84, 6.68, 3.84, 6.98)
    return drawing


def trunk_shield_cut():
    # 1.00 um of channel cut across, under 1.00 x 0.40 um of trunk
    drawing = array()
    drawing.cut(9.0, 6.68, 10.0, 7.88)
    return drawing


def track_under_neck():
    # bit track across the left neck of the first unit: 1.34 x 0.28 um
    drawing = array()
    drawing.box(drawing.top, M2, -1.0, 3.20, 2.0, 3.48)
    return drawing


def long_neck():
    # shield pulled 0.30 um back from the lower row, so the upper stubs run
    # 1.64 um from their plates before the shield starts
    drawing = array()
    drawing.cut(0.0, 6.68, X_END, 6.98)
    return drawing


def exit_flat():
    return array(exit_in_cell=False)


def exit_elsewhere():
    # a second via3 landing drawn in the top cell, fed from the spine
    drawing = array()
    drawing.box(drawing.top, M4, 16.26, 10.0, 17.5, 10.4)
    exit_shapes(drawing, drawing.top, 17.5, 9.5)
    return drawing


def hand_strip():
    # 2.70 um of metal4 from the spine: 0.70 um over the ring, then 2.00 x
    # 0.40 um beyond it with nothing under it, 0.80 um2 bare
    drawing = array()
    drawing.box(drawing.top, M4, 16.26, 10.0, 18.96, 10.4)
    return drawing


def neck_differs():
    return array(odd_unit=3)


def neck_differs_first():
    return array(odd_unit=0)


def shield_floating():
    # VSS labels an island, so the shield is on no net of the label
    drawing = array(labels=("top",))
    drawing.shield_box(-6.0, -6.0, -5.0, -5.0)
    drawing.label("VSS", -5.5, -5.5)
    return drawing


def no_top_label():
    return array(labels=("VSS",))


CASES = {
    "clean": clean,
    "stub_shield_cut": stub_shield_cut,
    "trunk_shield_cut": trunk_shield_cut,
    "track_under_neck": track_under_neck,
    "long_neck": long_neck,
    "exit_flat": exit_flat,
    "exit_elsewhere": exit_elsewhere,
    "hand_strip": hand_strip,
    "neck_differs": neck_differs,
    "neck_differs_first": neck_differs_first,
    "shield_floating": shield_floating,
    "no_top_label": no_top_label,
}


def main():
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, make in CASES.items():
        make().write(folder / f"{name}.gds")


if __name__ == "__main__":
    main()
