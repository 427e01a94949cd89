# ---------------------------------------------------------------------------
# shield.py    top-plate metal4 over the grounded metal3 shield
# ---------------------------------------------------------------------------

import argparse
import sys
import traceback
from collections import Counter
from pathlib import Path

import klayout.db as kdb

# GDS layers of sky130A as Magic writes them
LAYERS = {
    "li":   (67, 20),
    "mcon": (67, 44),
    "m1":   (68, 20),
    "via1": (68, 44),
    "m2":   (69, 20),
    "via2": (69, 44),
    "m3":   (70, 20),
    "via3": (70, 44),
    "m4":   (71, 20),
    "capm": (89, 44),
}
LABEL_METAL = {67: "li", 68: "m1", 69: "m2", 70: "m3", 71: "m4"}
BELOW_NECK = ("li", "m1", "m2", "m3")

# rules (um)
RULES = {
    "band":      1.34,   # capm.11, MiM cap to unrelated metal3
    "enclosure": 0.14,   # capm.3, metal3 around a MiM cap
    "margin":    0.30,   # m3.2, metal3 spacing
}

PASS, FAIL, CANNOT_RUN = 0, 1, 2


class CannotRun(Exception):
    pass


# ------------------------------------------------------------------ input ---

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


def label_point(layout, top, name):
    """Metal and position of the label NAME in the top cell itself."""
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in LABEL_METAL:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text.string == name:
                return LABEL_METAL[info.layer], kdb.Point(shape.text.x, shape.text.y)
    raise CannotRun(f"no label {name} on metal in cell {top.name}")


# ------------------------------------------------------------ connectivity ---

def connect(layout, top):
    """Netlist extraction over the metal stack. A via3 inside a MiM cap joins
    metal4 to the cap's top plate, not to the metal3 bottom plate under it."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*number), name)
              for name, number in LAYERS.items()}
    via3_cap = layers["via3"] & layers["capm"]
    via3_metal = layers["via3"] - layers["capm"]
    l2n.register(via3_cap, "via3_cap")
    l2n.register(via3_metal, "via3_metal")

    for name in ("li", "m1", "m2", "m3", "m4", "capm"):
        l2n.connect(layers[name])
    for lower, via, upper in (("li", "mcon", "m1"), ("m1", "via1", "m2"),
                              ("m2", "via2", "m3")):
        l2n.connect(layers[lower], layers[via])
        l2n.connect(layers[via], layers[upper])
    l2n.connect(layers["m3"], via3_metal)
    l2n.connect(via3_metal, layers["m4"])
    l2n.connect(layers["capm"], via3_cap)
    l2n.connect(via3_cap, layers["m4"])
    l2n.extract_netlist()
    return l2n, layers


def net_shapes(l2n, layers, metal, point, name):
    net = l2n.probe_net(layers[metal], point)
    if net is None:
        raise CannotRun(f"label {name} lies on no {metal} shape")
    return {layer: l2n.shapes_of_net(net, layers[layer], True)
            for layer in ("li", "m1", "m2", "m3", "m4", "capm")}


def exempt_zone(layout, top, names):
    """Boxes of every instance of the cells NAMES at any depth under TOP,
    in TOP's coordinates, and how many were found."""
    zone = kdb.Region()
    found = 0
    wanted = set(names)
    instances = top.begin_instances_rec()
    while not instances.at_end():
        cell = instances.inst_cell()
        if cell.name in wanted:
            trans = instances.trans() * instances.inst_trans()
            zone.insert(cell.bbox().transformed(trans))
            found += 1
        instances.next()
    return zone, found


def outside_cells(layout, top, region, names):
    """REGION less the boxes of the instances of NAMES at any depth."""
    zone, _ = exempt_zone(layout, top, names)
    return region - zone


# ------------------------------------------------------------------ check ---

def um(value, dbu):
    return f"{value * dbu:.3f}"


def where(box, dbu):
    return (f"({um(box.left, dbu)}, {um(box.bottom, dbu)}) to "
            f"({um(box.right, dbu)}, {um(box.top, dbu)}) um")


def neck_signatures(necks, plates, band):
    """Neck pieces of each plate, moved to the plate's lower-left corner."""
    signatures = []
    for plate in plates.each():
        origin = plate.bbox().p1
        pieces = necks & kdb.Region(plate).sized(band)
        shifted = pieces.moved(-origin.x, -origin.y)
        key = tuple(sorted(str(polygon) for polygon in shifted.merged().each()))
        signatures.append((plate.bbox(), key))
    return signatures


def check(path, top_name, exit_names, bits=(), array=None):
    layout, top = load(path, top_name)
    dbu = layout.dbu
    band = round(RULES["band"] / dbu)
    enclosure = round(RULES["enclosure"] / dbu)
    margin = round(RULES["margin"] / dbu)

    top_metal, top_point = label_point(layout, top, "top")
    vss_metal, vss_point = label_point(layout, top, "VSS")
    l2n, layers = connect(layout, top)
    top_net = net_shapes(l2n, layers, top_metal, top_point, "top")
    vss_net = net_shapes(l2n, layers, vss_metal, vss_point, "VSS")

    plates = top_net["capm"].merged()
    if plates.is_empty():
        raise CannotRun("no MiM cap plate on the top net")
    metal4 = top_net["m4"].merged()
    shield = vss_net["m3"].merged()
    exits, exit_count = exempt_zone(layout, top, exit_names)
    bands = plates.sized(band)
    exempt = bands + exits.sized(margin)

    problems = []

    # Top-net metal4 beyond the bands and the exit: over the shield, with
    # the margin on every side that does not run into an exempt zone.
    outside = metal4 - exempt
    for piece in (outside - shield).each():
        problems.append(f"top plate unshielded: {piece.area() * dbu * dbu:.3f} um2 of "
                        f"metal4 with no shield under it, {where(piece.bbox(), dbu)}")
    short = (outside.sized(margin) - exempt - shield) - (outside - shield)
    for piece in short.merged().each():
        problems.append(f"top plate unshielded: shield edge closer than "
                        f"{RULES['margin']:.2f} um to metal4, {where(piece.bbox(), dbu)}")

    # Necks: the same on every plate, with no metal of another net under them.
    necks = (metal4 & bands) - plates
    signatures = neck_signatures(necks, plates, band)
    common, count = Counter(key for _, key in signatures).most_common(1)[0]
    for box, key in signatures:
        if key != common:
            problems.append(f"top plate unshielded: necks of the plate at "
                            f"{where(box, dbu)} differ from those of {count} of "
                            f"{len(signatures)} plates")
    own_plate = layers["capm"].sized(enclosure) & layers["m3"]
    for name in BELOW_NECK:
        other = layers[name] - top_net[name]
        if name == "m3":
            other -= own_plate
        for piece in (other & necks).merged().each():
            problems.append(f"top plate unshielded: {name} of another net under a neck, "
                            f"{piece.area() * dbu * dbu:.3f} um2, {where(piece.bbox(), dbu)}")

    # Bottom-plate nets: no metal of theirs under the top net's metal4
    # beyond the array cell, where only the route runs.
    route = metal4 if array is None else outside_cells(layout, top, metal4, [array])
    for name in bits:
        bit_metal, bit_point = label_point(layout, top, name)
        bit_net = net_shapes(l2n, layers, bit_metal, bit_point, name)
        for layer in BELOW_NECK:
            for piece in (bit_net[layer] & route).merged().each():
                problems.append(f"top plate unshielded: {layer} of bottom-plate net {name} "
                                f"under the top route, {piece.area() * dbu * dbu:.3f} um2, "
                                f"{where(piece.bbox(), dbu)}")

    if problems:
        for line in problems:
            print(line)
        print(f"shield check failed: {len(problems)} problems")
        return FAIL
    print(f"top plate shielded: {len(signatures)} plates with identical necks "
          f"({necks.area() * dbu * dbu:.2f} um2), {outside.area() * dbu * dbu:.2f} um2 of "
          f"metal4 over the shield, {exit_count} exit cell {' '.join(exit_names)}"
          + (f", {len(bits)} bottom-plate nets clear of the route" if bits else ""))
    return PASS


def main():
    parser = argparse.ArgumentParser(description="top-plate shield check on a GDS")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--exit", action="append",
                        help="exit or landing cell of the top net, at any depth, whose box "
                             "is exempt; repeat for more (default: TOP_exit)")
    parser.add_argument("--bits", default="",
                        help="labels of the bottom-plate nets, comma-separated, that may have "
                             "no metal under the top net's metal4 beyond the array cell")
    parser.add_argument("--array", help="the array cell whose inside --bits leaves out")
    arguments = parser.parse_args()
    bits = [name for name in arguments.bits.split(",") if name]
    if bits and not arguments.array:
        parser.error("--bits needs --array")

    try:
        return check(arguments.gds, arguments.top, arguments.exit or [f"{arguments.top}_exit"],
                     bits, arguments.array)
    except CannotRun as error:
        print(f"shield check cannot run: {error}", file=sys.stderr)
        return CANNOT_RUN
    except Exception:
        traceback.print_exc()
        print("shield check cannot run: internal error", file=sys.stderr)
        return CANNOT_RUN


if __name__ == "__main__":
    sys.exit(main())
