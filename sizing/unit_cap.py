# ---------------------------------------------------------------------------
# unit_cap.py    smallest MiM unit for noise and linearity
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import params  # noqa: E402
import sar_model  # noqa: E402

ROOT = sar_model.ROOT
BOLTZMANN = 1.380649e-23

# targets
KTC_LSB = 0.05            # kT/C noise at ss_1v62_125c, LSB rms
DNL_COMBINED = 0.15       # 99.7th percentile of |DNL|, combined model, LSB
INL_COMBINED = 0.20       # 99.7th percentile of |INL|, combined model, LSB
YIELD_REFERENCE = 0.95    # share within the specification, libs.ref model
DNL_LIMIT = 0.5           # the specification's limits, LSB
INL_LIMIT = 0.75
NOISE_CORNER = ("ss_1v62_125c", 1.62, 125.0, "high")
SAMPLES = 500
SEED = 20261224
STEP = 0.5                # candidate sides, um


class KitError(Exception):
    pass


# ------------------------------------------------------------------ kit ---

def kit_root():
    root = Path(os.environ.get("PDK_ROOT", "")) / "sky130A"
    if not root.is_dir():
        raise KitError(f"no sky130A under PDK_ROOT ({root})")
    return root


def read(path):
    if not Path(path).is_file():
        raise KitError(f"no kit file {path}")
    return Path(path).read_text()


def parameter(text, name, path):
    """The value of .param NAME = {a + corner_factor*b} + ... with the
    corner applied and the Monte Carlo terms left out."""
    match = re.search(rf"\b{name}\s*=\s*\{{([^}}]*)\}}", text)
    if match:
        expression = match.group(1).replace("corner_factor", "1.0")
    else:
        match = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise KitError(f"{path}: no parameter {name}")
        expression = match.group(1)
    if not re.fullmatch(r"[-+*/0-9.eE ]+", expression):
        raise KitError(f"{path}: {name} = {expression} is not a number")
    try:
        return float(eval(expression, {"__builtins__": {}}))
    except (SyntaxError, ZeroDivisionError):
        raise KitError(f"{path}: {name} = {expression} is not a number")


def si_value(text, name, path):
    """A parameter written as 0.0455u or -0.025u, in um."""
    match = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)(u?)", text)
    if not match:
        raise KitError(f"{path}: no parameter {name}")
    value = float(match.group(1))
    return value if match.group(2) == "u" else value * 1e6


def combined_model(cap):
    """Capacitance per um2, width gain in um and mismatch coefficient of the
    combined library that sign-off simulates, at cap corner CAP."""
    base = kit_root() / "libs.tech" / "combined" / "continuous"
    corner = base / f"parameters_cap_{cap}.spice"
    text = read(corner)
    area = parameter(text, "sw_cap_mim_ca", corner)
    gain = parameter(text, "sw_cap_mim_dw", corner) * 1e6
    models = base / "models_global.spice"
    mismatch = parameter(read(models), "sw_mm_cmim", models)
    check_formula(base / "models_capacitors.spice",
                  r"sw_cap_mim_ca\*wc\*lc\*\(1\+mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)"
                  r"\*sw_mm_cmim/sqrt\(wc\*lc\*mult\)\)")
    return {"area_f_per_um2": area, "gain_um": gain, "mismatch": mismatch}


def reference_model():
    """Mismatch coefficient and width gain (um) of the device model in
    libs.ref, whose deviation is mismatch/sqrt(wc lc)."""
    root = kit_root()
    model = root / "libs.ref" / "sky130_fd_pr" / "spice" / "sky130_fd_pr__cap_mim_m3_1.model.spice"
    text = read(model)
    match = re.search(r"MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)\*([0-9.]+)\*([0-9.]+)\*\(carea \+ cperim\)"
                      r"/sqrt\(wc\*lc\*mf\)", text)
    if not match:
        raise KitError(f"{model}: no mismatch term of the form a*b*(carea + cperim)/sqrt(wc*lc*mf)")
    mismatch = float(match.group(1)) * float(match.group(2))
    if "m3_dw*1e6+tol_m3*1e6" not in text.replace(" ", ""):
        raise KitError(f"{model}: wc is not w+m3_dw*1e6+tol_m3*1e6")
    rc = root / "libs.tech" / "ngspice" / "sky130_fd_pr__model__r+c.model.spice"
    typical = root / "libs.tech" / "ngspice" / "r+c" / "res_typical__cap_typical.spice"
    gain = si_value(read(rc), "m3_dw", rc) + si_value(read(typical), "tol_m3", typical)
    return {"mismatch": mismatch, "gain_um": gain}


def check_formula(path, pattern):
    if not re.search(pattern, read(path).replace(" ", "")):
        raise KitError(f"{path}: the MiM formula is not the one this script reads")


def smallest_side():
    """capm.1 from Magic's rules for the kit, in um."""
    path = kit_root() / "libs.tech" / "magic" / "sky130A.tech"
    match = re.search(r"width\s+\*mimcap\s+(\d+)\s+\"MiM cap width < %d \(capm\.1\)\"", read(path))
    if not match:
        raise KitError(f"{path}: no capm.1 width rule")
    return int(match.group(1)) / 1000.0


# --------------------------------------------------------------- figures ---

def unit_capacitance(side, model):
    wc = side + model["gain_um"]
    return model["area_f_per_um2"] * wc * wc


def sigma(side, model):
    wc = side + model["gain_um"]
    return model["mismatch"] / math.sqrt(wc * wc)


def ktc_lsb(side, model, counts, vref, temperature):
    """Sampled kT/C noise of the whole array, in LSB rms of VREF/256."""
    total = unit_capacitance(side, model) * sum(counts)
    noise = math.sqrt(BOLTZMANN * (temperature + 273.15) / total)
    return noise / (vref / 2 ** sar_model.BITS)


def linearity(side, coefficient, gain, nets, counts, seed=SEED, samples=SAMPLES):
    relative = coefficient / math.sqrt((side + gain) ** 2)
    groups = sar_model.monte_carlo(counts, relative, samples, seed, nets)
    return sar_model.worst(sar_model.transitions(groups, nets))


def evaluate(side, combined, cap_noise, reference, nets, counts):
    corner, vref, temperature, _ = NOISE_CORNER
    dnl, inl = linearity(side, combined["mismatch"], combined["gain_um"], nets, counts)
    dnl_ref, inl_ref = linearity(side, reference["mismatch"], reference["gain_um"], nets, counts)
    row = {
        "side_um": side,
        "unit_fF": unit_capacitance(side, combined) * 1e15,
        "sigma_combined": sigma(side, combined),
        "sigma_reference": reference["mismatch"] / (side + reference["gain_um"]),
        "ktc_lsb": ktc_lsb(side, cap_noise, counts, vref, temperature),
        "dnl997": float(np.percentile(dnl, 99.7)),
        "inl997": float(np.percentile(inl, 99.7)),
        "yield_reference": float(np.mean((dnl_ref <= DNL_LIMIT) & (inl_ref <= INL_LIMIT))),
        "dnl997_reference": float(np.percentile(dnl_ref, 99.7)),
        "inl997_reference": float(np.percentile(inl_ref, 99.7)),
    }
    row["meets"] = meets(row)
    return row


def meets(row):
    return (row["ktc_lsb"] < KTC_LSB and row["dnl997"] < DNL_COMBINED
            and row["inl997"] < INL_COMBINED and row["yield_reference"] >= YIELD_REFERENCE)


def choose(rows):
    """Smallest side that meets every target."""
    passing = [row for row in rows if row["meets"]]
    if not passing:
        raise KitError("no candidate unit meets the targets")
    return min(passing, key=lambda row: row["side_um"])


# ---------------------------------------------------------------- output ---

def write_params(row, folder=ROOT / "design"):
    params.write({"unit_side": f"{row['side_um']:.2f}"}, folder)


def table(rows):
    lines = ["| side (um) | unit, tt (fF) | sigma, combined | sigma, libs.ref | kT/C (LSB) | "
             "99.7 % DNL | 99.7 % INL | yield, libs.ref | 99.7 % DNL, libs.ref | "
             "99.7 % INL, libs.ref | meets |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(
            f"| {row['side_um']:.2f} | {row['unit_fF']:.2f} | {row['sigma_combined'] * 100:.3f} % | "
            f"{row['sigma_reference'] * 100:.3f} % | {row['ktc_lsb']:.4f} | {row['dnl997']:.3f} | "
            f"{row['inl997']:.3f} | {row['yield_reference']:.3f} | {row['dnl997_reference']:.3f} | "
            f"{row['inl997_reference']:.3f} | {'yes' if row['meets'] else 'no'} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="smallest MiM unit for noise and linearity")
    parser.add_argument("--largest", type=float, default=6.0, help="largest side tried, um")
    parser.add_argument("--write", action="store_true", help="write design/params.tcl and .spice")
    arguments = parser.parse_args()
    try:
        nets, counts = sar_model.read_weights()
        combined = combined_model("nom")
        cap_noise = combined_model(NOISE_CORNER[3])
        reference = reference_model()
        smallest = smallest_side()
        sides = np.arange(smallest, arguments.largest + 1e-9, STEP)
        rows = [evaluate(float(side), combined, cap_noise, reference, nets, counts) for side in sides]
        chosen = choose(rows)
    except (KitError, sar_model.ModelError) as error:
        print(f"unit_cap: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    print(f"\nchosen side = {chosen['side_um']:.2f}")
    print(f"unit_fF = {chosen['unit_fF']:.3f}")
    if arguments.write:
        write_params(chosen)
    return 0


if __name__ == "__main__":
    sys.exit(main())
