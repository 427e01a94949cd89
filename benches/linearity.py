# ---------------------------------------------------------------------------
# linearity.py    DNL and INL of the core from its group weights
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
from bench_output import BenchError, read_values, signoff_files  # noqa: E402
import sar_model  # noqa: E402

MIM = "sky130_fd_pr__cap_mim_m3_1"
CORE = "sar_core"
CODES = 2 ** sar_model.BITS
RAMP_POINTS = 64
WEIGHTS_FILE = "linearity_weights.txt"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}

# ---------------------------------------------------------------- netlist ---

def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise BenchError(f"unreadable value {text}")
    scale = 1e6 if match.group(2) == "meg" else SUFFIX.get(match.group(2), 1.0)
    return float(match.group(1)) * scale


def subcircuits(text):
    """Ports and element lines of each subcircuit, continuation lines
    joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            current = fields[1].lower()
            cells[current] = ([port.lower() for port in fields[2:] if "=" not in port], [])
        elif head == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(fields)
    return cells


def capacitors(cells, cell=CORE, path="xdut", nets=None):
    """Every MiM unit and every capacitor under CELL: (kind, ngspice
    instance path, net, net, value), with nets named as in CELL."""
    if cell not in cells:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    ports, body = cells[cell]
    local = nets or {}
    found = []

    def net(name):
        name = name.lower()
        return local.get(name, name if nets is None else f"{path}.{name}")

    for fields in body:
        head = fields[0].lower()
        words = [field for field in fields if "=" not in field]
        if head.startswith("x"):
            model = words[-1].lower()
            if model == MIM:
                found.append(("mim", f"c.{path}.{head}.c1", net(words[1]), net(words[2]), None))
            elif model in cells:
                inner_ports = cells[model][0]
                if len(words) - 2 != len(inner_ports):
                    raise BenchError(f"{head} in {cell} has {len(words) - 2} nets for {model}'s "
                                     f"{len(inner_ports)} ports")
                mapping = dict(zip(inner_ports, (net(word) for word in words[1:-1])))
                found += capacitors(cells, model, f"{path}.{head}", mapping)
        elif head.startswith("c"):
            if len(words) < 4:
                raise BenchError(f"capacitor {head} in {cell} has no value")
            found.append(("c", f"c.{path}.{head}", net(words[1]), net(words[2]), number(words[3])))
    return found


def group_of(net, groups):
    """Group of a bottom-plate net or its extracted pieces, 'top' for the
    top plate's, None for any other net."""
    base = net.split("__")[0]
    if base == "top":
        return "top"
    if base.startswith("bot_") and base[4:] in groups:
        return base[4:]
    return None


# --------------------------------------------------------------- the read ---

def deck(header, netlist, ports, mims):
    """A deck that prints the capacitance of each MiM unit as ngspice
    evaluates it, mismatch included. It runs no analysis, so it quits
    before batch mode can fail for want of one."""
    lines = ["linearity: capacitance of each MiM unit of the core", f".include {header}",
             f".include {netlist}", "Xdut " + " ".join(ports) + f" {CORE}", ".control"]
    for index, path in enumerate(mims):
        lines.append(f"let unit{index} = @{path}[capacitance]")
        lines.append(f'echo "unit{index} = $&unit{index}"')
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def unit_values(folder, header, netlist, cells, mims, name="linearity"):
    """Capacitance of each MiM unit in MIMS as ngspice evaluates it under
    HEADER, mismatch included, read by a deck NAME_units.sp in FOLDER."""
    path = Path(folder) / f"{name}_units.sp"
    path.write_text(deck(header, netlist, cells[CORE][0], [item[1] for item in mims]))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    (Path(folder) / f"{name}_units.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise BenchError(f"ngspice exited with {result.returncode} on {path.name}")
    units = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"unit(\d+) = (\S+)", line.strip())
        if match:
            try:
                units[int(match.group(1))] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unit{match.group(1)} is '{match.group(2)}', not a capacitance")
    values = []
    for index, item in enumerate(mims):
        if index not in units or not math.isfinite(units[index]) or units[index] <= 0:
            raise BenchError(f"no capacitance read for {item[1]}")
        values.append(units[index])
    return values


def core_capacitors(folder, header, netlist, name="linearity"):
    """Every capacitor of the core as (net, net, value): the MiM units as
    simulated and the extracted ones."""
    cells = subcircuits(Path(netlist).read_text())
    if CORE not in cells:
        raise BenchError(f"no subcircuit {CORE} in {netlist}")
    found = capacitors(cells)
    mims = [item for item in found if item[0] == "mim"]
    if not mims:
        raise BenchError(f"no {MIM} in {CORE}")
    values = iter(unit_values(folder, header, netlist, cells, mims, name))
    return [(item[2], item[3], next(values) if item[0] == "mim" else item[4]) for item in found]


def measure(folder, header, netlist, groups):
    """Capacitance of each group to top: its MiM units as simulated plus
    the extracted wiring between its nets and top's."""
    weights = dict.fromkeys(groups, 0.0)
    for first, second, value in core_capacitors(folder, header, netlist):
        add(weights, groups, first, second, value)
    return weights


def add(weights, groups, first, second, value):
    pair = {group_of(first, groups), group_of(second, groups)}
    if "top" in pair:
        pair.discard("top")
        group = pair.pop() if pair else None
        if group:
            weights[group] += value


# ---------------------------------------------------------------- figures ---

def write_weights(path, weights):
    Path(path).write_text("".join(f"{group} = {value:.9e}\n" for group, value in weights.items()))


def read_weights(path, groups):
    """Group weights of a weights file; a missing, garbled, non-finite or
    non-positive weight fails."""
    values = read_values(path, groups)
    for group in groups:
        if values[group] <= 0:
            raise BenchError(f"{path}: weight of {group} is {values[group]}")
    return values


def transitions(weights, nets):
    """The 255 transition levels, as a fraction of VREF, in closed form."""
    return sar_model.transitions(np.array([weights[net] for net in nets]), nets)[0]


def ramp_transitions(weights, nets, points=RAMP_POINTS):
    """Transition levels from a ramp of POINTS inputs a code through the
    behavioural loop: the first input converted to n or above."""
    vin = (np.arange(CODES * points) + 0.5) / (CODES * points)
    codes = sar_model.convert(vin, np.array([weights[net] for net in nets]), nets)
    above = np.maximum.accumulate(codes)
    levels = np.empty(CODES - 1)
    for code in range(1, CODES):
        reached = np.nonzero(above >= code)[0]
        if not reached.size:
            raise BenchError(f"the ramp never reaches code {code}")
        levels[code - 1] = vin[reached[0]] - 0.5 / (CODES * points)
    return levels, codes


def linearity(levels):
    """DNL of codes 1..254 and INL of transitions 1..255 against the
    end-point line, in LSB; a code of no width counts as DNL -1."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES - 1,) or not np.all(np.isfinite(levels)):
        raise BenchError(f"{levels.size} transition levels, not {CODES - 1} finite ones")
    lsb = (levels[-1] - levels[0]) / (CODES - 2)
    if lsb <= 0:
        raise BenchError("the transitions do not rise from code 1 to code 255")
    widths = np.diff(levels)
    dnl = np.where(widths > 0, widths / lsb - 1, -1.0)
    inl = (levels - levels[0]) / lsb - np.arange(CODES - 1)
    return dnl, inl, int(np.count_nonzero(widths <= 0))


def judge(levels, dnl_limit, inl_limit):
    """Worst DNL and INL of a set of transition levels, their codes, the
    missing codes, and pass."""
    dnl, inl, missing = linearity(levels)
    dnl_code = int(np.argmax(np.abs(dnl))) + 1
    inl_code = int(np.argmax(np.abs(inl))) + 1
    dnl_worst = float(np.abs(dnl).max())
    inl_worst = float(np.abs(inl).max())
    return {
        "dnl_lsb": dnl_worst,
        "inl_lsb": inl_worst,
        "missing_codes": missing,
        "pass": int(dnl_worst <= dnl_limit and inl_worst <= inl_limit),
        "dnl_code": dnl_code,
        "dnl_signed_lsb": float(dnl[dnl_code - 1]),
        "inl_code": inl_code,
        "inl_signed_lsb": float(inl[inl_code - 1]),
    }


def figures(weights, nets, dnl_limit, inl_limit):
    """judge's figures from the closed-form transitions, and the ramp's
    cross-check beside them."""
    levels = transitions(weights, nets)
    result = judge(levels, dnl_limit, inl_limit)
    ramp, codes = ramp_transitions(weights, nets)
    ramp_dnl, _, _ = linearity(ramp)
    inner = codes[(codes > 0) & (codes < CODES - 1)]
    ramp_error = np.abs(ramp - levels).max() * CODES
    if result["missing_codes"] == 0 and ramp_error > 1 / RAMP_POINTS:
        raise BenchError(f"the ramp's transitions differ from the closed form's by {ramp_error:.4f} LSB")
    result.update({
        "ramp_dnl_lsb": float(np.abs(ramp_dnl).max()),
        "ramp_missing_codes": CODES - 2 - np.unique(inner).size,
        "ramp_error_lsb": float(ramp_error),
    })
    return result


# ------------------------------------------------------------------- main ---

def limit(name):
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        raise BenchError(f"no corner parameter {name}")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"corner parameter {name} is '{text}'")
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"corner parameter {name} is {text}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="DNL and INL of the core from its group weights")
    parser.add_argument("--weights", help="figures from this weights file, with no simulation")
    arguments = parser.parse_args(argv)
    try:
        nets, _ = sar_model.read_weights()
        if arguments.weights:
            path = Path(arguments.weights)
        else:
            folder = Path(os.environ.get("SIGNOFF_DIR", "."))
            header, netlist = signoff_files()
            path = folder / WEIGHTS_FILE
            write_weights(path, measure(folder, header, netlist, nets))
        weights = read_weights(path, nets)
        result = figures(weights, nets, limit("dnl_limit_lsb"), limit("inl_limit_lsb"))
    except (BenchError, sar_model.ModelError, OSError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
