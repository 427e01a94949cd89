# ---------------------------------------------------------------------------
# coupling.py    mirrored couplings of the extracted comparator
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

PASS, FAIL, CANNOT_RUN = 0, 1, 2

# Each coupling must equal its mirror image within 10 % or 0.2 fF,
# whichever is larger.
RELATIVE = 0.10
ABSOLUTE = 0.2e-15

CLOCKS = ("clk", "clk_i")
MIRRORED = [
    (("clk", "left"), ("clk", "right")),
    (("clk", "x"), ("clk", "y")),
    (("clk_i", "left"), ("clk_i", "right")),
    (("clk_i", "x"), ("clk_i", "y")),
    (("inp", "x"), ("inn", "y")),
    (("inp", "y"), ("inn", "x")),
    (("inp", "left"), ("inn", "right")),
    (("inp", "right"), ("inn", "left")),
]

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class CannotRun(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)[fF]?", text)
    if not match:
        raise CannotRun(f"capacitance {text} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


def net(node):
    """Net of an extracted node: resistance extraction names the pieces
    of a net NET__suffix."""
    return node.split("__")[0].lower()


def couplings(path):
    """Capacitance between each two nets of an extracted subcircuit, F,
    keyed by the sorted pair of net names."""
    path = Path(path)
    if not path.is_file():
        raise CannotRun(f"no extracted netlist {path}")
    found = {}
    inside = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            if len(fields) < 4:
                raise CannotRun(f"{path}:{number}: capacitor without a value: {line.strip()}")
            first, second = net(fields[1]), net(fields[2])
            if first != second:
                key = tuple(sorted((first, second)))
                found[key] = found.get(key, 0.0) + value(fields[3])
    if not found:
        raise CannotRun(f"{path}: no coupling capacitors in a subcircuit")
    return found


def compare(found, mirrored=MIRRORED):
    """Rows (pair, value, mirror, value, limit, ok) for each mirrored pair;
    a net missing from the netlist cannot be judged."""
    present = {name for key in found for name in key}
    rows = []
    for pair, mirror in mirrored:
        for name in pair + mirror:
            if name not in present:
                raise CannotRun(f"net {name} is not in the extracted netlist")
        first = found.get(tuple(sorted(pair)), 0.0)
        second = found.get(tuple(sorted(mirror)), 0.0)
        limit = max(ABSOLUTE, RELATIVE * max(first, second))
        rows.append((pair, first, mirror, second, limit, abs(first - second) <= limit))
    return rows


def renamed(mirrored, prefix, ports):
    """MIRRORED with the comparator's nets as a block above names them: an
    inner net gets PREFIX, a port takes the outer net that PORTS gives."""
    def outer(name):
        return ports.get(name, prefix + name)
    return [(tuple(outer(n) for n in pair), tuple(outer(n) for n in mirror))
            for pair, mirror in mirrored]


def port_map(text):
    ports = {}
    for entry in filter(None, text.split(",")):
        inner, equals, outer = entry.partition("=")
        if not equals or not inner or not outer:
            raise CannotRun(f"port map entry {entry!r} is not INNER=OUTER")
        ports[inner.lower()] = outer.lower()
    return ports


def main(argv=None):
    parser = argparse.ArgumentParser(description="mirrored couplings of the extracted comparator")
    parser.add_argument("netlist", help="extracted comparator or a block holding it "
                                        "(signoff extract)")
    parser.add_argument("--prefix", default="",
                        help="prefix of the comparator's inner nets in the block, such as "
                             "xcomparator_")
    parser.add_argument("--ports", default="",
                        help="comparator ports and the block's nets on them, such as "
                             "inp=vcm,inn=top,clk=clk")
    arguments = parser.parse_args(argv)
    try:
        mirrored = renamed(MIRRORED, arguments.prefix.lower(), port_map(arguments.ports))
        rows = compare(couplings(arguments.netlist), mirrored)
    except CannotRun as error:
        print(f"coupling check cannot run: {error}")
        return CANNOT_RUN
    failed = 0
    for pair, first, mirror, second, limit, ok in rows:
        verdict = "ok" if ok else "UNMATCHED"
        print(f"{'-'.join(pair):>12} {first * 1e15:7.3f} fF   {'-'.join(mirror):>12} "
              f"{second * 1e15:7.3f} fF   limit {limit * 1e15:.3f} fF   {verdict}")
        failed += not ok
    if failed:
        print(f"couplings unmatched: {failed} of {len(rows)} mirrored pairs")
        return FAIL
    print(f"couplings matched: {len(rows)} mirrored pairs")
    return PASS


if __name__ == "__main__":
    sys.exit(main())
