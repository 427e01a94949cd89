# ---------------------------------------------------------------------------
# hold.py    droop of the held top plate in LSB at top
# ---------------------------------------------------------------------------

import sys

import bench_output
from bench_output import BenchError, positive, read_values

CASES = 2
CODES = 256


def read(path):
    names = ["vdd", "attenuation", "c_top"]
    for case in range(1, CASES + 1):
        names += [f"start_{case}", f"end_{case}", f"q_vcm_{case}"]
    values = read_values(path, names)
    positive(values, "vdd", "attenuation", "c_top")
    if values["attenuation"] > 1:
        raise BenchError(f"attenuation {values['attenuation']} exceeds 1")
    return values


def figures(values):
    """droop_lsb, the greater change of top over the hold; and for the same
    case, the charge that VCM took through the off reset over the
    capacitance of top, in LSB at top with the sign of the change."""
    lsb_top = values["vdd"] / CODES * values["attenuation"]
    changes = [values[f"end_{case}"] - values[f"start_{case}"] for case in range(1, CASES + 1)]
    worst = max(range(CASES), key=lambda index: abs(changes[index]))
    # charge into VCM leaves top
    hand = -values[f"q_vcm_{worst + 1}"] / values["c_top"]
    return {
        "droop_lsb": abs(changes[worst]) / lsb_top,
        "droop_case": worst + 1,
        "droop_signed_lsb": changes[worst] / lsb_top,
        "droop_hand_lsb": hand / lsb_top,
    }


def main():
    return bench_output.main("hold", read, figures)


if __name__ == "__main__":
    sys.exit(main())
