# ---------------------------------------------------------------------------
# energy2b.py    2-bit transition energies against the charge model
# ---------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import energy  # noqa: E402

NAMES = ("q_msb", "q_up", "q_down", "q_split_down", "q_bottom", "q_top", "q_both", "v_ref")
UNITS = 4


class BenchError(Exception):
    pass


def read(path):
    """Charges and VREF written by energy2b.sp; a missing file, name or
    unreadable value fails."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no deck output {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in NAMES:
        if name not in found:
            raise BenchError(f"{path}: no value {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise BenchError(f"{path}: {name} is {found[name]}")
    if values["v_ref"] <= 0:
        raise BenchError(f"{path}: VREF must be positive")
    return values


def unit_parts(values):
    """The unit C between its plates and its bottom and top parasitics to
    ground, from the three single-unit charges: bottom driven (C + Cb),
    top driven (C + Ct) and both driven (Cb + Ct)."""
    vref = values["v_ref"]
    bottom, top, both = (values[name] / vref for name in ("q_bottom", "q_top", "q_both"))
    parts = {"unit": (bottom + top - both) / 2, "bottom": (bottom - top + both) / 2,
             "top": (top - bottom + both) / 2}
    if parts["unit"] <= 0 or parts["bottom"] < 0 or parts["top"] < 0:
        raise BenchError(f"the unit charges give no positive capacitance: {parts}")
    return parts


def ratios(values):
    """Each transition's energy from VREF over the model's value for the
    same unit and parasitics."""
    parts = unit_parts(values)
    vref = values["v_ref"]

    def model(units, before, after):
        charge = energy.transition_charge(units, before, after, parts["unit"], vref,
                                          UNITS * parts["top"], parts["bottom"])
        return vref * charge

    conventional = energy.conventional_array(2)
    split = energy.split_array(2)
    return {
        "msb_ratio": vref * values["q_msb"] / model(conventional, [0, 0, 0], [1, 0, 0]),
        "up_ratio": vref * values["q_up"] / model(conventional, [1, 0, 0], [1, 1, 0]),
        "down_ratio": vref * values["q_down"] / model(conventional, [1, 0, 0], [0, 1, 0]),
        "split_down_ratio": vref * values["q_split_down"] / model(split, [0, 0, 1, 1], [0, 0, 0, 1]),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = ratios(read(folder / "energy2b.txt"))
    except BenchError as error:
        print(f"energy2b: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
