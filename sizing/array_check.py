# ---------------------------------------------------------------------------
# array_check.py    linearity of the extracted array with mismatch
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bitcap  # noqa: E402
import sar_model  # noqa: E402
import unit_cap  # noqa: E402

# the unit stands only with its worst sample inside these, in LSB
WORST_DNL = 0.25
WORST_INL = 0.35


def drawn_side(path):
    """Side in um of the MiM units of an extracted netlist."""
    sides = set()
    for line in Path(path).read_text().splitlines():
        if bitcap.MIM in line:
            match = re.search(r"\bw=([0-9.]+)\s+l=([0-9.]+)|\bl=([0-9.]+)\s+w=([0-9.]+)", line)
            if not match:
                raise bitcap.BadInput(f"{path}: a MiM unit without w and l: {line.strip()}")
            w, l = (match.group(1), match.group(2)) if match.group(1) else (match.group(4), match.group(3))
            if w != l:
                raise bitcap.BadInput(f"{path}: a MiM unit that is not square: {line.strip()}")
            sides.add(float(w))
    if len(sides) != 1:
        raise bitcap.BadInput(f"{path}: MiM units of {len(sides)} sizes")
    return sides.pop()


def extracted_groups(path, cap):
    """Nets, unit counts, capacitance of each net to top (units plus
    wiring, F) at cap corner CAP, the top plate's other wiring, and the
    side."""
    nets, counts = sar_model.read_weights()
    _, ports, units, wiring = bitcap.parse(path)
    for net, count in zip(nets, counts):
        if units.get(net) != count:
            raise bitcap.BadInput(f"{path}: {net} holds {units.get(net, 0)} units, the weight list {count}")
    side = drawn_side(path)
    unit = unit_cap.unit_capacitance(side, unit_cap.combined_model(cap))
    groups = np.array([count * unit + wiring.get(net, 0.0) for net, count in zip(nets, counts)])
    parasitic = sum(value for net, value in wiring.items() if net not in nets)
    return nets, counts, groups, parasitic, side, unit


def monte_carlo(counts, wiring, unit, relative, samples, seed):
    """Groups of SAMPLES arrays: each unit deviates by RELATIVE, the wiring
    stays as extracted."""
    rng = np.random.default_rng(seed)
    groups = np.empty((samples, len(counts)))
    for column, count in enumerate(counts):
        groups[:, column] = unit * (count + relative * rng.standard_normal((samples, count)).sum(axis=1)) \
            + wiring[column]
    return groups


def check(path, cap="high", samples=unit_cap.SAMPLES, seed=unit_cap.SEED):
    nets, counts, groups, parasitic, side, unit = extracted_groups(path, cap)
    wiring = groups - np.array(counts) * unit
    combined = unit_cap.combined_model("nom")
    reference = unit_cap.reference_model()
    relative = combined["mismatch"] / (side + combined["gain_um"])
    relative_reference = reference["mismatch"] / (side + reference["gain_um"])

    nominal = sar_model.worst(sar_model.transitions(groups, nets))
    mc = monte_carlo(counts, wiring, unit, relative, samples, seed)
    dnl, inl = sar_model.worst(sar_model.transitions(mc, nets))
    mc_reference = monte_carlo(counts, wiring, unit, relative_reference, samples, seed)
    dnl_ref, inl_ref = sar_model.worst(sar_model.transitions(mc_reference, nets))
    array = groups.sum()
    return {
        "side_um": side,
        "unit_fF": unit * 1e15,
        "array_pF": array * 1e12,
        "parasitic_fF": parasitic * 1e15,
        "attenuation": array / (array + parasitic),
        "dnl_nominal_lsb": float(nominal[0][0]),
        "inl_nominal_lsb": float(nominal[1][0]),
        "dnl_worst_lsb": float(dnl.max()),
        "inl_worst_lsb": float(inl.max()),
        "dnl_997_lsb": float(np.percentile(dnl, 99.7)),
        "inl_997_lsb": float(np.percentile(inl, 99.7)),
        "yield_reference": float(np.mean((dnl_ref <= unit_cap.DNL_LIMIT) & (inl_ref <= unit_cap.INL_LIMIT))),
        "dnl_worst_reference_lsb": float(dnl_ref.max()),
        "inl_worst_reference_lsb": float(inl_ref.max()),
        "stands": int(dnl.max() <= WORST_DNL and inl.max() <= WORST_INL),
    }


def main():
    parser = argparse.ArgumentParser(description="linearity of the extracted array")
    parser.add_argument("netlist", help="extracted cdac netlist (signoff extract)")
    parser.add_argument("--cap", default="high", choices=["low", "nom", "high"],
                        help="cap corner of the MiM units (high at the ss corners)")
    arguments = parser.parse_args()
    try:
        figures = check(arguments.netlist, arguments.cap)
    except (bitcap.BadInput, unit_cap.KitError, sar_model.ModelError) as error:
        print(f"array_check: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
