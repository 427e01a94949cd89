# ---------------------------------------------------------------------------
# make_core_faults.py    faulted copies of the built sar_core for the layout
#                        checks
# ---------------------------------------------------------------------------
# Reads build/gds/sar_core.gds and writes into FOLDER:
#   shield_cut.gds       1.00 um of the route's shield removed, 2 um to 3 um
#                        above the "top" label, between the exit and the
#                        reset's landing
#   bit_under_route.gds  a 0.28 um metal2 wire from bot_sub0's track out
#                        past the core's right edge, up into the band
#                        under the array's exit and left under the route
# Coordinates are um.

import sys
from pathlib import Path

import klayout.db as kdb

M2 = (69, 20)
M3 = (70, 20)
LABEL_LAYERS = ((69, 5), (70, 5), (71, 5), (69, 20), (70, 20), (71, 20))


def label(layout, top, name):
    for layer in LABEL_LAYERS:
        index = layout.find_layer(kdb.LayerInfo(*layer))
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text.string == name:
                return shape.text.x * layout.dbu, shape.text.y * layout.dbu
    raise SystemExit(f"no label {name} in {top.name}")


def box(layout, x1, y1, x2, y2):
    scale = 1.0 / layout.dbu
    return kdb.Box(round(x1 * scale), round(y1 * scale), round(x2 * scale), round(y2 * scale))


def read(source):
    layout = kdb.Layout()
    layout.read(str(source))
    return layout, layout.cell("sar_core")


def shield_cut(source, target):
    layout, top = read(source)
    x, y = label(layout, top, "top")
    m3 = layout.layer(*M3)
    cut = kdb.Region(box(layout, x - 1.0, y + 2.0, x + 1.0, y + 3.0))
    kept = kdb.Region(top.shapes(m3)) - cut
    top.shapes(m3).clear()
    top.shapes(m3).insert(kept)
    layout.write(str(target))


def bit_under_route(source, target):
    layout, top = read(source)
    x, y = label(layout, top, "top")
    tx, ty = label(layout, top, "bot_sub0")
    m2 = layout.layer(*M2)
    edge = 119.0
    for x1, y1, x2, y2 in ((tx, ty - 0.14, edge + 0.14, ty + 0.14),
                           (edge - 0.14, ty - 0.14, edge + 0.14, y + 0.14),
                           (x - 0.55, y - 0.14, edge + 0.14, y + 0.14)):
        top.shapes(m2).insert(box(layout, x1, y1, x2, y2))
    layout.write(str(target))


def main():
    source = Path(sys.argv[1])
    folder = Path(sys.argv[2])
    shield_cut(source, folder / "shield_cut.gds")
    bit_under_route(source, folder / "bit_under_route.gds")


if __name__ == "__main__":
    main()
