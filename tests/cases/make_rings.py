# ---------------------------------------------------------------------------
# make_rings.py    guard ring test layouts for the layout check
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as kdb

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NWELL = (64, 20)
PSDM = (94, 20)
NSDM = (93, 44)

WIDTH = 0.34
GAP = 0.27
IMPLANT_OVERLAP = 0.125
SEGMENT = 5.34

NMOS_HOLE = (-1.5, -1.5, 3.5, 2.5)
PMOS_HOLE = (7.5, -1.5, 12.5, 2.5)
PMOS_WELL = (6.8, -2.2, 13.2, 3.2)
STRAY_TAP = (-8.0, -1.5, -7.66, 2.5)


class Drawing:
    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("TOP")

    def cell(self, name):
        return self.layout.create_cell(name)

    def box(self, cell, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        cell.shapes(index).insert(kdb.DBox(left, bottom, right, top))

    def place(self, parent, child, x, y, angle=0):
        transform = kdb.DCplxTrans(1.0, angle, False, x, y)
        parent.insert(kdb.DCellInstArray(child.cell_index(), transform))

    def write(self, path):
        self.layout.write(str(path))


# Devices

def mos(drawing, cell, x, y, implant):
    drawing.box(cell, DIFF, x, y, x + 2.0, y + 1.0)
    drawing.box(cell, POLY, x + 0.925, y - 0.3, x + 1.075, y + 1.3)
    drawing.box(cell, implant, x - IMPLANT_OVERLAP, y - IMPLANT_OVERLAP,
                x + 2.0 + IMPLANT_OVERLAP, y + 1.0 + IMPLANT_OVERLAP)


def nmos(drawing, cell, x, y):
    mos(drawing, cell, x, y, NSDM)


def pmos(drawing, cell, x, y):
    mos(drawing, cell, x, y, PSDM)


# Ring pieces

def tap_piece(drawing, cell, implant, left, bottom, right, top):
    drawing.box(cell, TAP, left, bottom, right, top)
    drawing.box(cell, implant, left - IMPLANT_OVERLAP, bottom - IMPLANT_OVERLAP,
                right + IMPLANT_OVERLAP, top + IMPLANT_OVERLAP)


def ring_pieces(hole, omit_right=False, gap_right=False):
    left, bottom, right, top = hole
    middle = (left + right) / 2
    pieces = [
        (left - WIDTH, bottom - WIDTH, middle, bottom),
        (middle, bottom - WIDTH, right + WIDTH, bottom),
        (left - WIDTH, top, right + WIDTH, top + WIDTH),
        (left - WIDTH, bottom - WIDTH, left, top + WIDTH),
    ]
    if gap_right:
        pieces.append((right, bottom, right + WIDTH, top - GAP))
    elif not omit_right:
        pieces.append((right, bottom, right + WIDTH, top))
    return pieces


def ring(drawing, cell, implant, hole, **options):
    for piece in ring_pieces(hole, **options):
        tap_piece(drawing, cell, implant, *piece)


# Cases

def reference(ptap_options=None, ntap_options=None, gates=True):
    drawing = Drawing()
    top = drawing.top
    if gates:
        nmos(drawing, top, 0.0, 0.0)
        pmos(drawing, top, 9.0, 0.0)
    ring(drawing, top, PSDM, NMOS_HOLE, **(ptap_options or {}))
    tap_piece(drawing, top, PSDM, *STRAY_TAP)
    drawing.box(top, NWELL, *PMOS_WELL)
    ring(drawing, top, NSDM, PMOS_HOLE, **(ntap_options or {}))
    return drawing


def two_rings():
    drawing = Drawing()
    for offset in (0.0, 10.0):
        left, bottom, right, top = NMOS_HOLE
        nmos(drawing, drawing.top, offset, 0.0)
        ring(drawing, drawing.top, PSDM, (left + offset, bottom, right + offset, top))
    return drawing


def wrong_kind():
    drawing = Drawing()
    top = drawing.top
    nmos(drawing, top, 0.0, 0.0)
    ring(drawing, top, NSDM, NMOS_HOLE)

    # Nwell annulus under the ring, open over the gate
    outer = (-2.2, -2.2, 4.2, 3.2)
    inner = (-1.3, -1.3, 3.3, 2.3)
    drawing.box(top, NWELL, outer[0], outer[1], outer[2], inner[1])
    drawing.box(top, NWELL, outer[0], inner[3], outer[2], outer[3])
    drawing.box(top, NWELL, outer[0], inner[1], inner[0], inner[3])
    drawing.box(top, NWELL, inner[2], inner[1], outer[2], inner[3])
    return drawing


def segment_ring(drawing, name, implant):
    segment = drawing.cell(name + "_SEGMENT")
    tap_piece(drawing, segment, implant, 0.0, 0.0, SEGMENT, WIDTH)

    # Pinwheel of one segment, hole from (WIDTH, WIDTH) to (SEGMENT, SEGMENT)
    ring_cell = drawing.cell(name + "_RING")
    span = SEGMENT + WIDTH
    drawing.place(ring_cell, segment, 0.0, 0.0, 0)
    drawing.place(ring_cell, segment, span, 0.0, 90)
    drawing.place(ring_cell, segment, span, span, 180)
    drawing.place(ring_cell, segment, 0.0, span, 270)
    return ring_cell


def hierarchical():
    drawing = Drawing()
    top = drawing.top

    nfet = drawing.cell("NFET")
    nmos(drawing, nfet, 0.0, 0.0)
    pfet = drawing.cell("PFET")
    pmos(drawing, pfet, 0.0, 0.0)
    drawing.place(top, nfet, 0.0, 0.0)
    drawing.place(top, pfet, 9.0, 0.0)

    drawing.place(top, segment_ring(drawing, "PTAP", PSDM), -1.84, -2.34)
    drawing.box(top, NWELL, 6.8, -2.7, 13.2, 3.7)
    drawing.place(top, segment_ring(drawing, "NTAP", NSDM), 7.16, -2.34)
    return drawing


CASES = {
    "closed": lambda: reference(),
    "segment_missing": lambda: reference(ptap_options={"omit_right": True}),
    "gap": lambda: reference(ptap_options={"gap_right": True}),
    "gap_ntap": lambda: reference(ntap_options={"gap_right": True}),
    "no_gates": lambda: reference(gates=False),
    "two_rings": two_rings,
    "wrong_kind": wrong_kind,
    "hierarchical": hierarchical,
}


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: make_rings.py OUTPUT_FOLDER")
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, build in CASES.items():
        build().write(folder / f"{name}.gds")


if __name__ == "__main__":
    main()
