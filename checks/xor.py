# ---------------------------------------------------------------------------
# xor.py    layer-by-layer XOR of two GDS layouts
# ---------------------------------------------------------------------------

import argparse
import sys
import traceback
from pathlib import Path

import klayout.db as kdb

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


def shapes(layout, top):
    """Flat merged polygons per (layer, datatype)."""
    result = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = kdb.Region(top.begin_shapes_rec(index))
        region.merge()
        if not region.is_empty():
            result[(info.layer, info.datatype)] = region
    return result


def labels(layout, top):
    """Flat texts as (layer, datatype, string, x, y), in database units."""
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for item in top.begin_shapes_rec(index):
            if item.shape().is_text():
                text = item.shape().text.transformed(item.trans())
                found.add((info.layer, info.datatype, text.string, text.x, text.y))
    return found


def compare(first, second, top_first, top_second):
    layout_a, top_a = load(first, top_first)
    layout_b, top_b = load(second, top_second)
    if abs(layout_a.dbu - layout_b.dbu) > 1e-12:
        raise CannotRun(f"database units differ: {layout_a.dbu} and {layout_b.dbu}")
    dbu = layout_a.dbu
    shapes_a = shapes(layout_a, top_a)
    shapes_b = shapes(layout_b, top_b)
    differences = []
    for layer in sorted(set(shapes_a) | set(shapes_b)):
        a = shapes_a.get(layer, kdb.Region())
        b = shapes_b.get(layer, kdb.Region())
        xor = a ^ b
        if xor.is_empty():
            continue
        box = xor.bbox()
        differences.append(
            f"layout differs on {layer[0]}/{layer[1]}: {xor.count()} pieces, "
            f"{xor.area() * dbu * dbu:.4f} um2, within ({box.left * dbu:.3f}, "
            f"{box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")
    labels_a = labels(layout_a, top_a)
    labels_b = labels(layout_b, top_b)
    for layer, datatype, string, x, y in sorted(labels_a ^ labels_b):
        where = "first" if (layer, datatype, string, x, y) in labels_a else "second"
        differences.append(f"label {string} on {layer}/{datatype} at ({x * dbu:.3f}, "
                           f"{y * dbu:.3f}) um only in the {where} layout")
    return differences, len(set(shapes_a) | set(shapes_b))


def main():
    parser = argparse.ArgumentParser(description="XOR of two GDS layouts")
    parser.add_argument("first")
    parser.add_argument("second")
    parser.add_argument("top")
    parser.add_argument("second_top", nargs="?")
    arguments = parser.parse_args()
    try:
        differences, layers = compare(arguments.first, arguments.second, arguments.top,
                                      arguments.second_top or arguments.top)
    except CannotRun as error:
        print(f"xor cannot run: {error}", file=sys.stderr)
        return CANNOT_RUN
    except Exception:
        traceback.print_exc()
        print("xor cannot run: internal error", file=sys.stderr)
        return CANNOT_RUN
    if layers == 0:
        print("xor cannot run: both layouts are empty", file=sys.stderr)
        return CANNOT_RUN
    for line in differences:
        print(line)
    if differences:
        print(f"xor: {len(differences)} of {layers} layers differ")
        return FAIL
    print(f"xor empty: {layers} layers equal")
    return PASS


if __name__ == "__main__":
    sys.exit(main())
