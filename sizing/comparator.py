# ---------------------------------------------------------------------------
# comparator.py    smallest input pair for comparator noise and offset
# ---------------------------------------------------------------------------

import argparse
import ast
import functools
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import stats

sys.path.insert(0, str(Path(__file__).resolve().parent))
import params  # noqa: E402
from unit_cap import KitError, kit_root, read  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist" / "comparator.spice"
CELLS = ROOT / "cells"
BOLTZMANN = 1.380649e-23
DEVICE = "sky130_fd_pr__nfet_01v8"

# targets
NOISE_LIMIT_MV = 0.6      # input-referred noise, rms
OFFSET_LIMIT_MV = 12.0    # |mean| + 3 sigma
SIZING_CORNER = "ss_1v62_m40c"
# The schematic holds transistors only, so the plain process section is
# loaded and the cap corner of ss_1v62_m40c (high) changes nothing.
CORNERS = {               # process, VDD, temperature (C)
    "ss_1v62_m40c": ("ss", 1.62, -40.0),
    "tt_1v80_27c":  ("tt", 1.80, 27.0),
    "ff_1v98_125c": ("ff", 1.98, 125.0),
}

# candidates
FINGERS = (2, 4, 6, 8)    # per side
LENGTHS = (0.5, 1.0)      # um
PREFERRED_LENGTH = 0.5    # the drawn nfet_pair, which takes a tie

# benches
DIFFERENTIAL = 1e-3       # inp - inn in the transient, V
WHITE = 1e8               # frequency of the white density, Hz
FREQUENCIES = (1e7, 1e8, 1e9)
LOAD = "10f"
SAMPLES = 100
SEED = 20261224
PROCESSES = 3
TIMEOUT = 600             # s per ngspice run


class SizingError(Exception):
    pass


# ------------------------------------------------------- kit expressions ---

def evaluate(expression, names, where):
    """Arithmetic on numbers and NAMES only; anything else is refused."""
    try:
        tree = ast.parse(expression.strip(), mode="eval")
    except SyntaxError:
        raise KitError(f"{where}: {expression} is not an expression this script reads")

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return float(names[node.id])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            value = walk(node.operand)
            return value if isinstance(node.op, ast.UAdd) else -value
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = walk(node.left), walk(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            if right == 0:
                raise KitError(f"{where}: {expression} divides by zero")
            return left / right
        raise KitError(f"{where}: {expression} is not an expression this script reads")

    return walk(tree)


def names_in(expression, where):
    try:
        tree = ast.parse(expression.strip(), mode="eval")
    except SyntaxError:
        raise KitError(f"{where}: {expression} is not an expression this script reads")
    return {node.id for node in ast.walk(tree) if isinstance(node, ast.Name)}


def terms(expression):
    """Top-level terms of a sum, each with its sign."""
    text = expression.replace(" ", "")
    found, depth, start = [], 0, 0
    for k, char in enumerate(text):
        depth += (char == "(") - (char == ")")
        exponent = k >= 2 and text[k - 1] in "eE" and (text[k - 2].isdigit() or text[k - 2] == ".")
        if char in "+-" and depth == 0 and k > start and text[k - 1] not in "*/(" and not exponent:
            found.append(text[start:k])
            start = k
    found.append(text[start:])
    return found


def unbraced(value):
    value = value.strip()
    if value[:1] in "{'" and value[-1:] in "}'":
        value = value[1:-1]
    return value.strip()


def cards(text):
    """SPICE cards with comments dropped and continuation lines joined."""
    joined = []
    for line in text.splitlines():
        stripped = line.split(";")[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def assignments(card):
    """name = value pairs of a card. A bare value with spaces in it would
    be cut short here, so one whose parentheses do not close is refused."""
    found = {}
    for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)", card):
        if value.count("(") != value.count(")"):
            raise KitError(f"{name} = {value} ... is not an expression this script reads")
        found[name.lower()] = value
    return found


def global_parameter(name, path, depth=0):
    """A .param of models_global.spice, with the parameters it names resolved."""
    values = global_parameters(path)
    if name.lower() not in values:
        raise KitError(f"{path}: no parameter {name}")
    if depth > 8:
        raise KitError(f"{path}: {name} refers to itself")
    expression = unbraced(values[name.lower()])
    names = {word: global_parameter(word, path, depth + 1) for word in names_in(expression, f"{path}: {name}")}
    return evaluate(expression, names, f"{path}: {name}")


@functools.lru_cache(maxsize=8)
def global_parameters(path):
    values = {}
    for card in cards(read(path)):
        if card.lower().startswith(".param"):
            for name, value in assignments(card).items():
                values.setdefault(name, value)
    return values


@functools.lru_cache(maxsize=8)
def device_subcircuit(path, device=DEVICE):
    """Cards of the kit's subcircuit DEVICE."""
    text = read(path)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(device)}\s.*?^\.ends", text)
    if not match:
        raise KitError(f"{path}: no subcircuit {device}")
    return cards(match.group(0))


MISMATCH = re.compile(r"(\w+)\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1(?:\.0)?,1\)/sqrt\(l\*w\*mult\)", re.I)


def mismatch_term(expression, where):
    """The coefficient name of the single Monte Carlo term of EXPRESSION."""
    found = [term for term in terms(unbraced(expression)) if "mc_mm_switch" in term.lower()]
    if len(found) != 1:
        raise KitError(f"{where}: {len(found)} mismatch terms where one was expected")
    match = MISMATCH.fullmatch(found[0].lstrip("+-"))
    if not match:
        raise KitError(f"{where}: {found[0]} is not a mismatch term this script reads")
    return match.group(1)


def lib_parameter(name, section):
    """A .param of one section of the combined sky130.lib.spice."""
    path = kit_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    match = re.search(rf"(?ms)^\.lib {re.escape(section)}\s*$(.*?)^\.endl", read(path))
    if not match:
        raise KitError(f"{path}: no section {section}")
    found = re.search(rf"(?im)^\.param\s+{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", match.group(1))
    if not found:
        raise KitError(f"{path}: section {section} has no parameter {name}")
    return float(found.group(1))


def mismatch_model(process=CORNERS[SIZING_CORNER][0]):
    """Threshold and current-factor mismatch of the kit's nfet_01v8, as the
    combined library that sign-off simulates writes them."""
    base = kit_root() / "libs.tech" / "combined" / "continuous"
    fets, globals_path = base / "models_fet.spice", base / "models_global.spice"
    values, device_card, toxe = {}, None, None
    for card in device_subcircuit(fets):
        kind = card.split()[0].lower()
        if kind in (".param", ".subckt"):
            values.update(assignments(card))
        elif kind == ".model" and toxe is None:
            toxe = assignments(card).get("toxe")
        elif kind.startswith("m"):
            device_card = card
    if device_card is None:
        raise KitError(f"{fets}: {DEVICE} holds no device card")
    instance = assignments(device_card)
    where = f"{fets}: {DEVICE}"

    # threshold
    if "delvto" not in instance:
        raise KitError(f"{where} has no delvto")
    delvto = unbraced(instance["delvto"])
    match = re.fullmatch(r"(\w+)\s*\*\s*(.+)", delvto)
    if not match or match.group(1).lower() not in values:
        raise KitError(f"{where}: delvto = {delvto} is not a threshold times a geometry factor")
    geometry = match.group(2)
    evaluate(geometry, {"l": 1.0, "w": 1.0}, f"{where}: delvto")
    coefficient = mismatch_term(values[match.group(1).lower()], f"{where}: {match.group(1)}")
    factor = lib_parameter("mismatch_factor", f"{process}_mm")
    model = {
        "vth": global_parameter(coefficient, globals_path) * factor,
        "vth_name": coefficient,
        "geometry": geometry,
        "beta": None,
        "beta_name": None,
    }

    # current factor
    # Only an active card counts: the kit comments out deltox and mulu0, and
    # cards() has already dropped comments.
    for name in ("deltox", "mulu0"):
        expression = instance.get(name)
        if expression is None:
            continue
        for word in re.findall(r"swx_\w+", expression):
            if word.lower() not in values:
                raise KitError(f"{where}: {name} names {word}, which the subcircuit does not set")
            expression = expression.replace(word, f"({unbraced(values[word.lower()])})")
        if "mc_mm_switch" not in expression.lower():
            continue
        coefficient = mismatch_term(expression, f"{where}: {name}")
        value = global_parameter(coefficient, globals_path) * factor
        if name == "deltox":
            if toxe is None:
                raise KitError(f"{where}: no toxe to refer deltox to")
            value /= evaluate(unbraced(toxe), {}, f"{where}: toxe")
        model["beta"], model["beta_name"] = value, coefficient
    return model


def geometry_factor(model, length, width):
    return evaluate(model["geometry"], {"l": length, "w": width}, "delvto")


def offset_sigma(model, fingers, length, width, id_over_gm=None):
    """Offset sigma of the pair, V: one finger's deviation from the model,
    averaged over the fingers of a side, times sqrt(2) for two sides."""
    area = length * width
    finger = model["vth"] * geometry_factor(model, length, width) / math.sqrt(area)
    if model["beta"] is not None:
        if id_over_gm is None:
            raise SizingError("the current factor has mismatch, so Id/gm is needed")
        finger = math.hypot(finger, id_over_gm * model["beta"] / math.sqrt(area))
    return math.sqrt(2.0) * finger / math.sqrt(fingers)


# --------------------------------------------------------------- netlist ---

def subcircuits(text):
    """Name -> (ports, cards) of every subcircuit in TEXT."""
    found = {}
    current = None
    for card in cards(text):
        words = card.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            found[current][1].append(card)
    return found


def instance(card):
    """Name, nets, subcircuit and parameters of an X card."""
    words = card.split()
    positional = [word for word in words[1:] if "=" not in word]
    return words[0], positional[:-1], positional[-1], [word for word in words[1:] if "=" in word]


def flatten(netlist_text, cells=CELLS):
    """Kit devices of the comparator as (path, model, d, g, s, b, parameters),
    the path being the instance names from the comparator down."""
    top = subcircuits(netlist_text)
    if "comparator" not in top:
        raise SizingError("the netlist holds no subcircuit comparator")
    library = {}
    devices = []
    for card in top["comparator"][1]:
        if card[:1].lower() != "x":
            continue
        name, nets, cell, parameters = instance(card)
        if cell.startswith("sky130_fd_pr__"):
            devices.append(((name,), cell, *nets, parameters))
            continue
        if cell not in library:
            path = Path(cells) / f"{cell}.spice"
            if not path.is_file():
                raise SizingError(f"no cell {path} for {name}")
            library.update(subcircuits(path.read_text()))
        if cell not in library:
            raise SizingError(f"cells/{cell}.spice defines no subcircuit {cell}")
        ports, body = library[cell]
        if len(ports) != len(nets):
            raise SizingError(f"{name} connects {len(nets)} nets to the {len(ports)} ports of {cell}")
        mapping = dict(zip(ports, nets))
        for inner in body:
            inner_name, inner_nets, model, inner_parameters = instance(inner)
            if not model.startswith("sky130_fd_pr__") or len(inner_nets) != 4:
                raise SizingError(f"{cell}: {inner} is not a kit transistor")
            devices.append(((name, inner_name), model, *[mapping.get(net, net) for net in inner_nets],
                            inner_parameters))
    return devices


def size(parameters, key):
    for word in parameters:
        name, _, value = word.partition("=")
        if name.lower() == key:
            return float(value)
    raise SizingError(f"a device gives no {key}")


def input_pair(netlist_text, cells=CELLS):
    """The drawn input pair, found by its gates on inp and inn and its drains
    on x and y, with the dummies that its cells put on x and y."""
    devices = flatten(netlist_text, cells)
    gates = {"inp": "x", "inn": "y"}
    holders = {path[0] for path, model, d, g, s, b, _ in devices if g in gates}
    if not holders:
        raise SizingError("no device of the netlist has its gate on inp or inn")
    pair = {"instances": sorted(holders), "fingers": {}, "dummies": {}, "source": set(), "bulk": set(),
            "width": set(), "length": set()}
    for path, model, d, g, s, b, parameters in devices:
        if path[0] not in holders:
            continue
        if g in gates:
            if model != DEVICE or d != gates[g]:
                raise SizingError(f"{'.'.join(path)} has its gate on {g} but its drain on {d}")
            pair["fingers"][d] = pair["fingers"].get(d, 0) + 1
            pair["source"].add(s)
            pair["width"].add(size(parameters, "w"))
            pair["length"].add(size(parameters, "l"))
        elif d in gates.values() and g == s == b:
            pair["dummies"][d] = pair["dummies"].get(d, 0) + 1
        else:
            raise SizingError(f"{'.'.join(path)} shares a cell with the input pair but is neither a finger "
                              "nor a dummy of it")
        pair["bulk"].add(b)
    if pair["fingers"].get("x") != pair["fingers"].get("y"):
        raise SizingError(f"the input pair has {pair['fingers']} fingers a side")
    if pair["dummies"].get("x", 0) != pair["dummies"].get("y", 0):
        raise SizingError(f"the input pair has {pair['dummies']} dummies a side")
    for key in ("source", "bulk", "width", "length"):
        if len(pair[key]) != 1:
            raise SizingError(f"the fingers of the input pair differ in {key}: {sorted(pair[key])}")
        pair[key] = pair[key].pop()
    pair["dummies"] = pair["dummies"].get("x", 0) / pair["fingers"]["x"]
    pair["fingers"] = pair["fingers"]["x"]
    return pair


def latch_devices(netlist_text, cells=CELLS):
    """One cross-coupled NMOS of each side: drain on left or right, gate on
    the other, source on x or y."""
    found = {}
    for path, model, d, g, s, b, _ in flatten(netlist_text, cells):
        if model == DEVICE and {d, g} == {"left", "right"} and s in ("x", "y"):
            found.setdefault(s, path)
    if set(found) != {"x", "y"}:
        raise SizingError("the netlist has no cross-coupled NMOS with its source on x and on y")
    return [found["x"], found["y"]]


def candidate_netlist(netlist_text, fingers, length, width, cells=CELLS):
    """The comparator with its input pair replaced by FINGERS kit devices a
    side of WIDTH x LENGTH, and as many dummies per finger as drawn."""
    pair = input_pair(netlist_text, cells)
    dummies = round(pair["dummies"] * fingers)
    lines = [f"* candidate input pair, {fingers} fingers of {width:g} x {length:g} um a side"]
    for side, gate in (("x", "inp"), ("y", "inn")):
        for k in range(1, fingers + 1):
            lines.append(f"Xinput_{side}{k} {side} {gate} {pair['source']} {pair['bulk']} {DEVICE} "
                         f"w={width:g} l={length:g}")
        for k in range(1, dummies + 1):
            lines.append(f"Xdummy_{side}{k} {side} {pair['bulk']} {pair['bulk']} {pair['bulk']} {DEVICE} "
                         f"w={width:g} l={length:g}")

    kept, inside, replaced = [], False, False
    skipping = False
    for line in netlist_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == "comparator":
            inside = True
        elif words and words[0].lower() == ".ends":
            inside = False
        if skipping and line.strip().startswith("+"):
            continue
        skipping = False
        if inside and words and words[0] in pair["instances"]:
            skipping = True
            if not replaced:
                kept.extend(lines)
                replaced = True
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def cell_files(netlist_text):
    used = {instance(card)[2] for card in subcircuits(netlist_text)["comparator"][1]
            if card[:1].lower() == "x"}
    return [CELLS / f"{cell}.spice" for cell in sorted(used) if not cell.startswith("sky130_fd_pr__")]


def vector(path, parameter, kit_device):
    return f"@m.xdut.{'.'.join(part.lower() for part in path)}.{kit_device}[{parameter}]"


# --------------------------------------------------------------- ngspice ---

def library():
    path = kit_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"no kit file {path}")
    return path


def kit_device_name():
    """Name of the transistor card inside the kit's nfet_01v8, which the
    flattened vector names end with."""
    path = kit_root() / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    for card in device_subcircuit(path):
        if card[:1].lower() == "m":
            return card.split()[0].lower()
    raise KitError(f"{path}: {DEVICE} holds no device card")


def header(title, corner, netlist_text, subcircuit, section=None):
    process, vdd, temperature = CORNERS[corner]
    lines = [f"* {title}", f".lib {library()} {section or process}"]
    lines += [f".include {path}" for path in cell_files(netlist_text)]
    lines += [subcircuit.rstrip(), f".temp {temperature:g}", f".param vdd={vdd:g}", ""]
    return "\n".join(lines)


def holds(resistance, voltages=None):
    """Sources on x, y, left, right and tail through RESISTANCE, and the
    differential current of x and y as v(diff)."""
    lines = []
    for node, name in (("x", "x"), ("y", "y"), ("left", "l"), ("right", "r"), ("tail", "t")):
        value = (voltages or {}).get(node, 0.0)
        lines += [f"Rh{name} xdut.{node} h{name} {resistance}", f"Vh{name} h{name} 0 dc {value:.9g}"]
    lines += ["Hx diff middle Vhx 1", "Hy middle 0 Vhy -1"]
    return lines


def candidate_deck(netlist_text, fingers, length, width, corner):
    """Transient, frozen operating point and noise of one candidate.

    The clock starts high, so the DC operating point is the evaluation
    phase, falls at 0.2 ns to precharge and rises again at 3.7 ns.
    t_int runs from clk_i crossing VDD/2 to the moment the gate-source
    voltage of the cross-coupled NMOS in common mode, mean(left, right) -
    mean(x, y), reaches the threshold that the model reports for those
    devices at that instant (body effect included, their source being x
    and y). Left and right stay at their precharge level until then, so
    this is the moment the common mode of x and y has fallen a threshold
    below it.

    The bias is then frozen at t_int/2 after the start. The holding
    resistors, 1 Tohm during the transient, drop to 1 mohm, x and y are
    held at their common mode and left and right at theirs, so the frozen
    circuit is symmetric. The tail is held as well: clk_i is still rising
    at mid-integration, and with the clock at VDD the tail device would
    otherwise pull the tail well below its transient voltage and overstate
    gm. The tail noise is common mode, so the hold leaves the differential
    current noise unchanged.
    """
    process, vdd, temperature = CORNERS[corner]
    subcircuit = candidate_netlist(netlist_text, fingers, length, width)
    kit_device = kit_device_name()
    latches = [vector(path, "vth", kit_device) for path in latch_devices(netlist_text)]
    finger = [(f"Xinput_x{k}",) for k in range(1, fingers + 1)]
    middle = vdd / 2
    lines = [header(f"comparator sizing: {fingers} fingers, L {length:g} um at {corner}", corner,
                    netlist_text, subcircuit)]
    lines += [
        "Vdd VDD 0 {vdd}", "Vss VSS 0 0",
        f"Vinp inp 0 dc {middle + DIFFERENTIAL / 2:.6g} ac 1",
        f"Vinn inn 0 dc {middle - DIFFERENTIAL / 2:.6g}",
        "Vclk clk 0 pulse({vdd} 0 0.2n 0.5n 0.5n 3n 100n)",
        "Xdut inp inn clk out outb VDD VSS comparator",
        f"Cout out 0 {LOAD}", f"Coutb outb 0 {LOAD}",
        *holds("1e12"),
        ".options method=gear reltol=1e-4 noinit",
        "",
        ".control",
        f"save all {' '.join(latches)}",
        "tran 5p 7n 0 5p",
        "",
        "* integration",
        f"meas tran start when v(xdut.clk_i)={middle:.6g} rise=1",
        "let margin = (v(xdut.left) + v(xdut.right)) / 2 - (v(xdut.x) + v(xdut.y)) / 2"
        f" - ({latches[0]} + {latches[1]}) / 2",
        "meas tran finish when margin=0 rise=1 td=$&start",
        "let t_int = finish - start",
        "let halfway = start + t_int / 2",
        "meas tran x_start find v(xdut.x) at=$&start",
    ]
    for node in ("x", "y", "left", "right", "tail"):
        lines.append(f"meas tran {node}_mid find v(xdut.{node}) at=$&halfway")
    lines += [f'echo "{name} = $&{name}"' for name in
              ("t_int", "x_start", "x_mid", "y_mid", "left_mid", "right_mid", "tail_mid")]
    lines += [
        "",
        "* frozen bias",
        "let hold_xy = (x_mid + y_mid) / 2",
        "let hold_sides = (left_mid + right_mid) / 2",
        *[f"alter Rh{name} = 1m" for name in "xylrt"],
        "alter @Vhx[dc] = hold_xy", "alter @Vhy[dc] = hold_xy",
        "alter @Vhl[dc] = hold_sides", "alter @Vhr[dc] = hold_sides",
        "alter @Vht[dc] = tail_mid",
        "op",
        "let tail_frozen = v(xdut.tail)",
        'echo "tail_frozen = $&tail_frozen"',
    ]
    for parameter in ("gm", "gmbs", "gds", "id", "vdseff", "vgs", "vth"):
        lines += [f"let finger_{parameter} = {vector(finger[0], parameter, kit_device)}",
                  f'echo "finger_{parameter} = $&finger_{parameter}"']
    lines += [f"let gm_side = {' + '.join(vector(path, 'gm', kit_device) for path in finger)}",
              'echo "gm_side = $&gm_side"',
              "",
              "* noise",
              f"noise v(diff) Vinp dec 1 {FREQUENCIES[0]:.6g} {FREQUENCIES[-1]:.6g}",
              "setplot noise1"]
    for k, frequency in enumerate(FREQUENCIES):
        lines += [f"let frequency_{k} = frequency[{k}]", f'echo "frequency_{k} = $&frequency_{k}"',
                  f"let density_{k} = inoise_spectrum[{k}] * inoise_spectrum[{k}]",
                  f'echo "density_{k} = $&density_{k}"',
                  f"let gain_{k} = onoise_spectrum[{k}] / inoise_spectrum[{k}]",
                  f'echo "gain_{k} = $&gain_{k}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sample_deck(netlist_text, fingers, length, width, corner, bias, seed):
    """One mismatch sample of the frozen pair: the input that zeroes the
    differential drain current."""
    process, vdd, temperature = CORNERS[corner]
    subcircuit = candidate_netlist(netlist_text, fingers, length, width)
    middle = vdd / 2
    hold_xy = (bias["x_mid"] + bias["y_mid"]) / 2
    hold_sides = (bias["left_mid"] + bias["right_mid"]) / 2
    voltages = {"x": hold_xy, "y": hold_xy, "left": hold_sides, "right": hold_sides, "tail": bias["tail_mid"]}
    lines = [header(f"comparator offset sample {seed}: {fingers} fingers, L {length:g} um at {corner}",
                    corner, netlist_text, subcircuit, section=f"{process}_mm")]
    lines += [
        f".option seed={seed}",
        "Vdd VDD 0 {vdd}", "Vss VSS 0 0",
        f"Vinp inp 0 dc {middle:.6g}", f"Vinn inn 0 dc {middle:.6g}",
        "Vclk clk 0 dc {vdd}",
        "Xdut inp inn clk out outb VDD VSS comparator",
    ]
    lines += holds("1m", voltages)
    lines += [
        "",
        ".control",
        f"dc Vinp {middle - 0.05:.6g} {middle + 0.05:.6g} 0.5m",
        "meas dc balance when v(diff)=0 cross=1",
        f"let offset = balance - {middle:.6g}",
        'echo "offset = $&offset"',
        ".endc", ".end", ""]
    return "\n".join(lines)


FAILURE = re.compile(r"^\s*(Error|Fatal)\b|simulation\(s\) aborted|Timestep too small",
                     re.I | re.M)


def ngspice(deck):
    """Output of one single-threaded batch run of DECK."""
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        environment = dict(os.environ, SPICE_USERINIT_DIR=folder, OMP_NUM_THREADS="1")
        try:
            result = subprocess.run(["ngspice", "-b"], input=deck, capture_output=True, text=True,
                                    cwd=folder, env=environment, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise SizingError(f"ngspice ran past {TIMEOUT} s on '{deck.splitlines()[0]}'")
    text = result.stdout + result.stderr
    failure = FAILURE.search(text)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit {result.returncode}"
        raise SizingError(f"ngspice failed on '{deck.splitlines()[0]}' ({reason}):\n{text[-2000:]}")
    return text


def measurements(text, names):
    """The values that a deck echoes as 'name = value'."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
        if not matches:
            raise SizingError(f"the ngspice output has no {name}")
        try:
            value = float(matches[-1])
        except ValueError:
            raise SizingError(f"the ngspice output gives {name} = {matches[-1]}")
        if not math.isfinite(value):
            raise SizingError(f"the ngspice output gives {name} = {value}")
        found[name] = value
    return found


CANDIDATE_NAMES = ("t_int", "x_start", "x_mid", "y_mid", "left_mid", "right_mid", "tail_mid", "tail_frozen",
                   "finger_gm", "finger_gmbs", "finger_gds", "finger_id", "finger_vdseff", "finger_vgs",
                   "finger_vth", "gm_side", *[f"{kind}_{k}" for kind in ("frequency", "density", "gain")
                                              for k in range(len(FREQUENCIES))])


# --------------------------------------------------------------- figures ---

def predicted_noise(density, t_int):
    """Input-referred rms noise, V, of a white density integrated for t_int."""
    return math.sqrt(density / (2.0 * t_int))


def figures(text, fingers, length, width, corner, model):
    values = measurements(text, CANDIDATE_NAMES)
    for k, frequency in enumerate(FREQUENCIES):
        if not math.isclose(values[f"frequency_{k}"], frequency, rel_tol=1e-6):
            raise SizingError(f"the noise analysis ran at {values[f'frequency_{k}']:g} Hz, not {frequency:g} Hz")
    if values["t_int"] <= 0:
        raise SizingError(f"t_int = {values['t_int']:g} s")
    if abs(values["tail_frozen"] - values["tail_mid"]) > 1e-3:
        raise SizingError(f"the tail settled at {values['tail_frozen']:g} V, not at the held {values['tail_mid']:g} V")
    white = values[f"density_{FREQUENCIES.index(WHITE)}"]
    sigma = offset_sigma(model, fingers, length, width, values["finger_id"] / values["finger_gm"])
    row = dict(values, corner=corner, fingers=fingers, length_um=length, width_um=width,
               area_um2=fingers * width * length, density=white,
               noise_mv=predicted_noise(white, values["t_int"]) * 1e3,
               sigma_mv=sigma * 1e3, mean_mv=0.0)
    row["offset_mv"] = abs(row["mean_mv"]) + 3 * row["sigma_mv"]
    row["meets"] = meets(row)
    return row


def meets(row):
    return row["noise_mv"] < NOISE_LIMIT_MV and row["offset_mv"] < OFFSET_LIMIT_MV


def choose(rows):
    """Least gate area a side that meets both targets; a tie goes to the
    drawn length."""
    passing = [row for row in rows if row["meets"]]
    if not passing:
        raise SizingError("no candidate pair meets the targets")
    return min(passing, key=lambda row: (round(row["area_um2"], 9),
                                         not math.isclose(row["length_um"], PREFERRED_LENGTH)))


def evaluate_candidates(netlist_text, width, model, pairs, corners):
    jobs = [(fingers, length, corner) for corner in corners for fingers, length in pairs]
    decks = [candidate_deck(netlist_text, fingers, length, width, corner) for fingers, length, corner in jobs]
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        texts = list(pool.map(ngspice, decks))
    return [figures(text, fingers, length, width, corner, model)
            for text, (fingers, length, corner) in zip(texts, jobs)]


def monte_carlo(netlist_text, row, samples=SAMPLES, seed=SEED):
    decks = [sample_deck(netlist_text, row["fingers"], row["length_um"], row["width_um"], row["corner"], row,
                         seed + k) for k in range(samples)]
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        offsets = np.array([measurements(text, ("offset",))["offset"] for text in pool.map(ngspice, decks)])
    sigma = float(np.std(offsets, ddof=1))
    # 95 % interval of sigma from the chi-square law of the sample variance
    low, high = (math.sqrt((samples - 1) * sigma ** 2 / stats.chi2.ppf(q, samples - 1)) for q in (0.975, 0.025))
    return {"samples": samples, "seeds": (seed, seed + samples - 1), "mean_mv": float(np.mean(offsets)) * 1e3,
            "sigma_mv": sigma * 1e3, "sigma_low_mv": low * 1e3, "sigma_high_mv": high * 1e3}


# ---------------------------------------------------------------- output ---

def table(rows):
    lines = ["| corner | fingers | W (um) | L (um) | area (um2) | t_int (ns) | gm (uS) | S, 10 MHz (V2/Hz) | "
             "S, 100 MHz (V2/Hz) | S, 1 GHz (V2/Hz) | noise (mV rms) | sigma (mV) | mean + 3 sigma (mV) | meets |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(
            f"| {row['corner']} | {row['fingers']} | {row['fingers'] * row['width_um']:g} | {row['length_um']:g} | "
            f"{row['area_um2']:g} | {row['t_int'] * 1e9:.3f} | {row['gm_side'] * 1e6:.0f} | "
            f"{row['density_0']:.3e} | {row['density_1']:.3e} | {row['density_2']:.3e} | "
            f"{row['noise_mv']:.3f} | {row['sigma_mv']:.3f} | {row['offset_mv']:.2f} | "
            f"{'yes' if row['meets'] else 'no'} |")
    return "\n".join(lines)


def bias_table(rows):
    lines = ["| corner | fingers | L (um) | x at start (V) | x (V) | y (V) | left (V) | right (V) | tail (V) | "
             "Id a finger (uA) | gm/Id (1/V) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(
            f"| {row['corner']} | {row['fingers']} | {row['length_um']:g} | {row['x_start']:.3f} | "
            f"{row['x_mid']:.3f} | {row['y_mid']:.3f} | {row['left_mid']:.3f} | {row['right_mid']:.3f} | "
            f"{row['tail_mid']:.3f} | {row['finger_id'] * 1e6:.2f} | {row['finger_gm'] / row['finger_id']:.1f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="smallest comparator input pair for noise and offset")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="Monte Carlo samples of the drawn pair")
    parser.add_argument("--write", action="store_true", help="write design/params.tcl and .spice")
    arguments = parser.parse_args()
    try:
        netlist_text = NETLIST.read_text()
        drawn = input_pair(netlist_text)
        width = drawn["width"]
        model = mismatch_model()
        pairs = [(fingers, length) for length in LENGTHS for fingers in FINGERS]
        if (drawn["fingers"], drawn["length"]) not in pairs:
            pairs.append((drawn["fingers"], drawn["length"]))
        rows = evaluate_candidates(netlist_text, width, model, pairs, list(CORNERS))
        sizing_rows = [row for row in rows if row["corner"] == SIZING_CORNER]
        chosen = choose(sizing_rows)
        check = None
        if arguments.samples > 0:
            reference = next(row for row in sizing_rows
                             if (row["fingers"], row["length_um"]) == (drawn["fingers"], drawn["length"]))
            check = (reference, monte_carlo(netlist_text, reference, arguments.samples))
    except (KitError, SizingError, OSError) as error:
        print(f"comparator: {error}", file=sys.stderr)
        return 1

    rows.sort(key=lambda row: (row["corner"] != SIZING_CORNER, row["area_um2"], row["length_um"]))
    print(f"threshold mismatch {model['vth_name']} = {model['vth']:.4g} V um, "
          f"current factor mismatch {model['beta_name'] or 'none active'}")
    print(f"noise at {WHITE / 1e6:g} MHz, finger width {width:g} um, drawn pair "
          f"{drawn['fingers']} fingers a side at L {drawn['length']:g} um\n")
    print(table(rows))
    print("\nmid-integration bias\n")
    print(bias_table(rows))
    print(f"\nchosen at {SIZING_CORNER}: {chosen['fingers']} fingers of {width:g} x {chosen['length_um']:g} um "
          f"a side ({chosen['area_um2']:g} um2), noise {chosen['noise_mv']:.3f} mV rms, "
          f"mean + 3 sigma {chosen['offset_mv']:.2f} mV")
    if check:
        reference, result = check
        print(f"\nMonte Carlo of the frozen pair, {reference['fingers']} fingers at L {reference['length_um']:g} um, "
              f"{SIZING_CORNER}, {result['samples']} samples (seeds {result['seeds'][0]} to {result['seeds'][1]}): "
              f"mean {result['mean_mv']:.3f} mV, sigma {result['sigma_mv']:.3f} mV "
              f"(95 % interval {result['sigma_low_mv']:.3f} to {result['sigma_high_mv']:.3f} mV), "
              f"predicted sigma {reference['sigma_mv']:.3f} mV")
    if arguments.write:
        params.write({"pair_fingers": str(chosen["fingers"]), "pair_length": f"{chosen['length_um']:.2f}",
                      "pair_finger_width": f"{width:.2f}"})
    return 0


if __name__ == "__main__":
    sys.exit(main())
