# ---------------------------------------------------------------------------
# guard_ring.py    every MOS gate inside a closed guard ring
# ---------------------------------------------------------------------------

import argparse
import sys
import traceback
from pathlib import Path

import klayout.db as kdb

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NWELL = (64, 20)
PSDM = (94, 20)
NSDM = (93, 44)

PASS, FAIL, CANNOT_RUN = 0, 1, 2


class CannotRun(Exception):
    pass


def load(path, top_name):
    if not Path(path).is_file():
        raise CannotRun(f"no such GDS file: {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotRun(f"cannot read {path}: {error}")
    top = layout.cell(top_name)
    if top is None:
        raise CannotRun(f"top cell {top_name} not in {path}")
    return layout, top


def flat(layout, top, layer):
    index = layout.find_layer(kdb.LayerInfo(*layer))
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index))


def merged(region):
    # Strict coherence: pieces that only kiss at a corner stay apart and
    # do not close a ring.
    return region.merged(True, 0)


def hole_polygons(polygon):
    return [kdb.Polygon(list(polygon.each_point_hole(number)))
            for number in range(polygon.holes())]


def split_rings(taps):
    rings, pieces = [], []
    for polygon in merged(taps).each():
        (rings if polygon.holes() else pieces).append(polygon)
    holes = kdb.Region()
    for ring in rings:
        for hole in hole_polygons(ring):
            holes.insert(hole)
    return rings, pieces, holes


def distance(polygon, point):
    if polygon.inside(point):
        return 0.0
    return min(edge.euclidian_distance(point) for edge in polygon.each_edge())


def um(value, dbu):
    return f"{value * dbu:.3f}"


def describe_open(kind, gate, pieces, other_holes, tap_name, other_name, dbu):
    centre = gate.bbox().center()
    line = f"guard ring open: {kind} gate at ({um(centre.x, dbu)}, {um(centre.y, dbu)}) um"
    if pieces:
        nearest = min(pieces, key=lambda piece: distance(piece, centre))
        box = nearest.bbox()
        line += (f"; nearest {tap_name} without a hole ({um(box.left, dbu)}, "
                 f"{um(box.bottom, dbu)}) to ({um(box.right, dbu)}, {um(box.top, dbu)}) um")
    else:
        line += f"; no {tap_name} shape without a hole"
    if not kdb.Region(gate).inside(other_holes).is_empty():
        line += f"; inside {other_name} ring only"
    return line


def check(path, top_name):
    layout, top = load(path, top_name)
    dbu = layout.dbu

    # Layers
    diff = flat(layout, top, DIFF)
    poly = flat(layout, top, POLY)
    tap = flat(layout, top, TAP)
    nwell = flat(layout, top, NWELL)
    psdm = flat(layout, top, PSDM)
    nsdm = flat(layout, top, NSDM)

    # Gates
    gates = merged(poly & diff)
    if gates.is_empty():
        raise CannotRun(f"no MOS gate found in {top_name} "
                        f"(poly {POLY[0]}/{POLY[1]} AND diff {DIFF[0]}/{DIFF[1]} is empty)")
    pfet = gates.inside(nwell)
    nfet = gates.not_inside(nwell)
    if tap.is_empty():
        raise CannotRun(f"no tap {TAP[0]}/{TAP[1]} shapes in {top_name}")

    # Tap rings
    ptap_rings, ptap_pieces, ptap_holes = split_rings((tap & psdm) - nwell)
    ntap_rings, ntap_pieces, ntap_holes = split_rings(tap & nsdm & nwell)

    # Enclosure
    problems = []
    for gate in nfet.not_inside(ptap_holes).each():
        problems.append(describe_open("nfet", gate, ptap_pieces, ntap_holes,
                                      "p-tap", "n-tap", dbu))
    for gate in pfet.not_inside(ntap_holes).each():
        problems.append(describe_open("pfet", gate, ntap_pieces, ptap_holes,
                                      "n-tap", "p-tap", dbu))

    if problems:
        for line in problems:
            print(line)
        print(f"guard ring check failed: {len(problems)} of {gates.count()} gates "
              f"not enclosed")
        return FAIL
    print(f"guard ring closed: {nfet.count()} nfet gates in {len(ptap_rings)} p-tap rings, "
          f"{pfet.count()} pfet gates in {len(ntap_rings)} n-tap rings")
    return PASS


def main():
    parser = argparse.ArgumentParser(description="guard ring check on a GDS")
    parser.add_argument("gds")
    parser.add_argument("top")
    arguments = parser.parse_args()

    try:
        return check(arguments.gds, arguments.top)
    except CannotRun as error:
        print(f"guard ring check cannot run: {error}", file=sys.stderr)
        return CANNOT_RUN
    except Exception:
        traceback.print_exc()
        print("guard ring check cannot run: internal error", file=sys.stderr)
        return CANNOT_RUN


if __name__ == "__main__":
    sys.exit(main())
