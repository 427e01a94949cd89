# ---------------------------------------------------------------------------
# energy_cycle.py    reference energy of split and conventional switching
# ---------------------------------------------------------------------------
# The command of bench energy. It reads every capacitor of the extracted
# core ($SIGNOFF_NETLIST; the MiM units as ngspice evaluates them) and
# solves the charge that VREF gives over the whole cycle of section 2 of
# the plan for all 256 codes in both modes (split_saving_model_pct). It
# runs benches/energy.sp on the chosen codes in both modes at transistor
# level, weighs each mode's codes so that their charge-solve energies
# average to the all-code average, and prints split_saving_pct from the
# transistor-level energies so weighed, with the acquisition (reset and
# tracking periods) apart from the decisions.

import argparse
import concurrent.futures
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
from bench_output import BenchError, read_values, run_ngspice, signoff_files, whole  # noqa: E402
import energy as model  # noqa: E402
import linearity  # noqa: E402
import sar_model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "energy.sp"
BITS = 8
CODES = 2 ** BITS
MODES = {"split": 1, "conventional": 0}
PARTS = ("reset", "track", "msb", "decide")
RECORD = "energy.txt"
TABLE = "energy_codes.txt"
FIGURES_FILE = "energy_figures.txt"
# the supply that a run read back must lie this close to the corner's
SUPPLY_TOLERANCE = 1e-3
LISTS = re.compile(r"(?m)^set codes = \( .* \)$")


# ---------------------------------------------------------- charge solve ---

def network(pieces, nets):
    """The charge solve's network from (net, net, value) capacitors of the
    core: top, the groups NETS, VREF's net, and every other net as one
    still node. Capacitors inside one node are left out."""
    size = len(nets) + 3
    coupling = np.zeros((size, size))

    def node(name):
        group = linearity.group_of(name, nets)
        if group == "top":
            return 0
        if group:
            return 1 + nets.index(group)
        return size - 2 if name.split("__")[0].lower() == "vref" else size - 1

    for first, second, value in pieces:
        a, b = node(first), node(second)
        if a != b:
            coupling[a, b] += value
            coupling[b, a] += value
    if not np.all(coupling[0, 1:1 + len(nets)] > 0):
        raise BenchError("a bottom-plate group has no capacitance to top")
    return model.Network(coupling)


def model_charges(net, nets):
    """Charge from VREF, in F times VREF, of the reset period, the
    tracking period and the decisions of every code in each mode."""
    return {mode: np.array([net.cycle(model.core_states(mode, code, nets), (code + 0.5) / CODES)
                            for code in range(CODES)])
            for mode in MODES}


def array_figures(solve, nets):
    """Ca, the groups' capacitance to top, in pF; the attenuation Ca /
    (Ca + Cp) with Cp the rest of top's capacitance; and, for the MSB
    test by hand, the MSB group's (the SUB groups and SUBD) capacitance to
    top, to VREF's net and the still nets, and to the other groups."""
    groups = solve.groups
    coupling = -solve.matrix
    array = coupling[0, 1:groups + 1].sum()
    msb = [1 + index for index, net in enumerate(nets) if net.startswith("sub")]
    rest = [1 + index for index, net in enumerate(nets) if not net.startswith("sub")]
    return {
        "array_pf": array * 1e12,
        "attenuation": array / solve.matrix[0, 0],
        "msb_top_pf": coupling[0, msb].sum() * 1e12,
        "msb_still_pf": coupling[np.ix_(msb, [groups + 1, groups + 2])].sum() * 1e12,
        "msb_main_pf": coupling[np.ix_(msb, rest)].sum() * 1e12,
    }


# --------------------------------------------------------------- weights ---

def code_weights(totals, codes):
    """Weights of CODES, the least change from equal weights, under which
    the weighted TOTALS (a mode's per-code energy) equal their all-code
    mean."""
    codes = list(codes)
    if not codes or len(set(codes)) != len(codes) or min(codes) < 0 or max(codes) >= CODES:
        raise BenchError(f"codes {codes} are not distinct codes of 0 to {CODES - 1}")
    values = np.asarray(totals, dtype=float)[codes]
    equal = np.full(len(codes), 1.0 / len(codes))
    target = float(np.mean(totals))
    return equal + values * (target - values @ equal) / (values @ values)


# ---------------------------------------------------------------- record ---

def tag(code, mode):
    return 10 * code + MODES[mode]


def read_record(path, codes, vdd):
    """Charges of each code and mode from the deck's record; a missing,
    garbled or unfinite value, or a supply read back more than
    SUPPLY_TOLERANCE from VDD, fails."""
    names = ["t0"] + [f"{part}_{tag(code, mode)}" for code in codes for mode in MODES
                      for part in ("vdd", *PARTS, "vin", "vcm")]
    values = read_values(path, names)
    record = {}
    for code in codes:
        for mode in MODES:
            supply = values[f"vdd_{tag(code, mode)}"]
            if abs(supply - vdd) > SUPPLY_TOLERANCE * vdd:
                raise BenchError(f"{path}: code {code} {mode} ran at {supply} V, not {vdd} V")
            record[code, mode] = {part: values[f"{part}_{tag(code, mode)}"] for part in PARTS}
    return record


def figures(record, codes, charges, vref):
    """Energies per conversion in pJ, weighed over CODES, and the saving
    of split switching, from the transistor-level RECORD and from the
    charge solve's CHARGES over all codes."""
    result = {}
    energy = {}
    for mode in MODES:
        totals = charges[mode].sum(axis=1)
        weights = code_weights(totals, codes)
        acquisition = sum(w * (record[code, mode]["reset"] + record[code, mode]["track"])
                          for w, code in zip(weights, codes)) * vref
        decisions = sum(w * record[code, mode]["decide"] for w, code in zip(weights, codes)) * vref
        energy[mode] = acquisition + decisions
        model_total = totals.mean() * vref ** 2
        result[f"{mode}_pj"] = energy[mode] * 1e12
        result[f"{mode}_acquisition_pj"] = acquisition * 1e12
        result[f"{mode}_decisions_pj"] = decisions * 1e12
        result[f"{mode}_model_pj"] = model_total * 1e12
        result[f"{mode}_model_acquisition_pj"] = charges[mode][:, :2].sum(axis=1).mean() * vref ** 2 * 1e12
        result[f"{mode}_least_weight"] = float(weights.min())
    for mode in MODES:
        if energy[mode] <= 0:
            raise BenchError(f"the {mode} energy is {energy[mode]:.4g} J, not positive")
    result["split_saving_pct"] = (1 - energy["split"] / energy["conventional"]) * 100
    result["split_saving_model_pct"] = (1 - result["split_model_pj"] / result["conventional_model_pj"]) * 100
    return result


def write_table(path, record, codes, charges, vref, solve, nets):
    """Energy of each run code and mode in pJ, transistor level and charge
    solve, and the charge solve's for every code."""
    lines = ["# code mode total_pj acquisition_pj msb_pj model_total_pj model_acquisition_pj model_msb_pj"]
    for code in codes:
        for mode in MODES:
            parts = record[code, mode]
            solved = charges[mode][code]
            msb = solve.decisions(model.core_states(mode, code, nets), (code + 0.5) / CODES)[0]
            lines.append(f"{code} {mode} {(parts['reset'] + parts['track'] + parts['decide']) * vref * 1e12:.6f} "
                         f"{(parts['reset'] + parts['track']) * vref * 1e12:.6f} {parts['msb'] * vref * 1e12:.6f} "
                         f"{solved.sum() * vref ** 2 * 1e12:.6f} {solved[:2].sum() * vref ** 2 * 1e12:.6f} "
                         f"{msb * vref ** 2 * 1e12:.6f}")
    lines.append("# model code split_pj conventional_pj")
    for code in range(CODES):
        lines.append(f"model {code} {charges['split'][code].sum() * vref ** 2 * 1e12:.6f} "
                     f"{charges['conventional'][code].sum() * vref ** 2 * 1e12:.6f}")
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------ simulation ---

def piece_deck(header, netlist, codes):
    text = DECK.read_text()
    if not LISTS.search(text):
        raise BenchError(f"{DECK} has no 'set codes = ( ... )' line")
    title, body = text.split("\n", 1)
    body = LISTS.sub(f"set codes = ( {' '.join(str(code) for code in codes)} )", body)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def simulate(folder, header, netlist, codes, jobs, vdd):
    """The record of every code in both modes, the codes cut into JOBS
    runs."""
    shares = [codes[index::jobs] for index in range(jobs) if codes[index::jobs]]
    decks = [(Path(folder) / f"piece_{index}", piece_deck(header, netlist, share))
             for index, share in enumerate(shares)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(decks)) as pool:
        done = list(pool.map(lambda item: run_ngspice(item[0], "energy", item[1]), decks))
    record = {}
    for share, where in zip(shares, done):
        record.update(read_record(where / RECORD, share, vdd))
    return record


# ------------------------------------------------------------------- main ---

def code_list(text):
    try:
        codes = [int(part) for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of codes")
    if not codes or len(set(codes)) != len(codes) or min(codes) < 0 or max(codes) >= CODES:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of distinct codes of 0 to {CODES - 1}")
    return codes


def spread_codes(count):
    """COUNT codes spread evenly over the range, each in the middle of
    its share: 8, 24, ..., 248 for 16."""
    if not 1 <= count <= CODES:
        raise BenchError(f"{count} codes is not 1 to {CODES}")
    return sorted({int(CODES * (index + 0.5) / count) for index in range(count)})


def at_count(name):
    """A whole number from the corner parameter NAME (signoff sim --at),
    or None where it is not set."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        return None
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} is '{text}', not a number")
    if not value.is_integer() or value < 1:
        raise BenchError(f"{name} is {text}, not a whole number of at least 1")
    return int(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description="reference energy of split and conventional switching")
    parser.add_argument("--codes", type=code_list, required=True,
                        help="codes run at transistor level, unless energy_codes is set (signoff sim --at)")
    parser.add_argument("--jobs", type=whole, default=1,
                        help="ngspice runs at a time, unless energy_jobs is set")
    arguments = parser.parse_args(argv)
    try:
        count, jobs = at_count("energy_codes"), at_count("energy_jobs")
        codes = spread_codes(count) if count else arguments.codes
        jobs = jobs or arguments.jobs
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        header, netlist = signoff_files()
        vdd = linearity.limit("vdd")
        nets, _ = sar_model.read_weights()
        pieces = linearity.core_capacitors(folder, header, netlist, "energy")
        solve = network(pieces, nets)
        charges = model_charges(solve, nets)
        record = simulate(folder, header, netlist, codes, jobs, vdd)
        write_table(folder / TABLE, record, codes, charges, vdd, solve, nets)
        result = figures(record, codes, charges, vdd)
        result["codes"] = len(codes)
        result.update(array_figures(solve, nets))
        text = "".join(f"{name} = {value:.6g}\n" for name, value in result.items())
        (folder / FIGURES_FILE).write_text(text)
    except (BenchError, model.EnergyError, sar_model.ModelError, OSError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
