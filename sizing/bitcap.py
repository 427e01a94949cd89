# ---------------------------------------------------------------------------
# bitcap.py    capacitance of each bit to the top plate
# ---------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

FREQUENCY = 1e6
MIM = "sky130_fd_pr__cap_mim_m3_1"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class BadInput(Exception):
    pass


# ---------------------------------------------------------------- netlist ---

def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text.lower())
    if not match:
        raise BadInput(f"unreadable value {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def parse(path):
    """Name and ports of the subcircuit with a port top, its MiM units per
    bottom-plate net and its wiring capacitance to top."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"no such netlist: {path}")
    name, ports, units, wiring = None, None, {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt" and "top" in fields[2:]:
            name, ports = fields[1], fields[2:]
        elif head.startswith("x") and MIM in fields:
            first, second = fields[1], fields[2]
            if first == "top" and second != "top":
                units[second] = units.get(second, 0) + 1
        elif head.startswith("c") and len(fields) >= 4 and "top" in fields[1:3]:
            other = fields[2] if fields[1] == "top" else fields[1]
            try:
                wiring[other] = wiring.get(other, 0.0) + value(fields[3])
            except BadInput as error:
                raise BadInput(f"{path}:{number}: {error}")
    if ports is None:
        raise BadInput(f"{path}: no .subckt line with a port top")
    if not units:
        raise BadInput(f"{path}: no {MIM} on top")
    return name, ports, units, wiring


# -------------------------------------------------------------- simulation ---

def deck(netlist, name, ports, library, corner):
    """AC deck that drives top with 1 V and holds every other port at 0 V;
    the current in each port's source is j w C of that port to top."""
    lines = [f"capacitance of each port to top, {Path(netlist).name}"]
    if library:
        lines.append(f".lib {library} {corner}")
    lines.append(f".include {Path(netlist).resolve()}")
    for port in ports:
        if port == "top":
            lines.append("Vtop top 0 dc 0 ac 1")
        else:
            lines.append(f"V_{port} {port} 0 dc 0")
    lines.append(f"Xdut {' '.join(ports)} {name}")
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for port in ports:
        if port != "top":
            lines.append(f"let c_{port} = imag(i(V_{port}))/(2*pi*{FREQUENCY:g})")
            lines.append(f"print c_{port}")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(netlist, name, ports, library, corner, timeout=600):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "bitcap.sp"
        path.write_text(deck(netlist, name, ports, library, corner))
        Path(folder, ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                                capture_output=True, text=True, timeout=timeout)
    if result.returncode != 0:
        raise BadInput(f"ngspice failed: {result.stderr[-500:]}")
    found = {}
    for port in ports:
        if port == "top":
            continue
        match = re.search(rf"^c_{re.escape(port.lower())}\s*=\s*(\S+)", result.stdout,
                          re.M | re.I)
        if not match:
            raise BadInput(f"ngspice printed no c_{port}")
        found[port] = float(match.group(1))
    return found


# ------------------------------------------------------------------ report ---

def spread(per_unit):
    """Least and greatest per-unit capacitance as (net, value) pairs."""
    if not per_unit:
        raise BadInput("no bit to compare")
    ordered = sorted(per_unit.items(), key=lambda item: (item[1], item[0]))
    return ordered[0], ordered[-1]


def report(netlist, library, corner, simulated=True):
    name, ports, units, wiring = parse(netlist)
    bits = [port for port in ports if port in units]
    total = simulate(netlist, name, ports, library, corner) if simulated else {}
    rows = ["| net | units | wiring to top (fF) | wiring per unit (fF) |"
            + (" to top, simulated (fF) | per unit (fF) | against the mean per unit |"
               if simulated else ""),
            "|---|---|---|---|" + ("---|---|---|" if simulated else "")]
    per_unit = {bit: total[bit] / units[bit] for bit in bits} if simulated else {}
    mean = sum(total[bit] for bit in bits) / sum(units.values()) if simulated else 0
    for bit in bits:
        row = (f"| {bit} | {units[bit]} | {wiring.get(bit, 0.0) * 1e15:.3f} | "
               f"{wiring.get(bit, 0.0) * 1e15 / units[bit]:.3f} |")
        if simulated:
            row += (f" {total[bit] * 1e15:.2f} | {per_unit[bit] * 1e15:.3f} | "
                    f"{(per_unit[bit] / mean - 1) * 100:+.2f} % |")
        rows.append(row)
    others = {net: wiring[net] for net in wiring if net not in units}
    for net in sorted(others):
        rows.append(f"| {net} | | {others[net] * 1e15:.3f} | |" + (" | | |" if simulated else ""))
    if simulated:
        (low_net, low), (high_net, high) = spread(per_unit)
        rows.append("")
        rows.append(f"per unit: least {low * 1e15:.3f} fF ({low_net}), greatest "
                    f"{high * 1e15:.3f} fF ({high_net}), mean {mean * 1e15:.3f} fF")
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser(description="capacitance of each bit to top")
    parser.add_argument("netlist")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--library", default=os.path.join(
        os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "combined",
        "sky130.lib.spice"))
    parser.add_argument("--no-sim", action="store_true")
    arguments = parser.parse_args()
    try:
        if not arguments.no_sim and not Path(arguments.library).is_file():
            raise BadInput(f"no model library {arguments.library}")
        print(report(arguments.netlist, arguments.library, arguments.corner,
                     not arguments.no_sim))
    except (BadInput, subprocess.TimeoutExpired) as error:
        print(f"bitcap: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
