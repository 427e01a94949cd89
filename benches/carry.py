# ---------------------------------------------------------------------------
# carry.py    converted codes about a carry against the weights' codes
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import bench_output  # noqa: E402
import sar_model  # noqa: E402
from alternate import code  # noqa: E402
from bench_output import BenchError, positive, read_values  # noqa: E402

CASES = (1, 2)
BITS = 8
CARRIES = (64, 128, 192)


def read(path):
    nets, _ = sar_model.read_weights()
    names = ["vdd", "carry", "level"] + [f"w_{net}" for net in nets if net != "maind"]
    for case in CASES:
        names += [f"vin_{case}", f"max_{case}", f"min_{case}"] + [f"bit_{case}{bit}" for bit in range(BITS)]
    values = read_values(path, names)
    positive(values, "vdd", *(f"w_{net}" for net in nets if net != "maind"))
    if values["carry"] not in CARRIES:
        raise BenchError(f"carry {values['carry']:g} is none of {CARRIES}")
    return values


def figures(values):
    """carry_error_lsb, the greater difference between a converted code
    and the code that the behavioural loop gives for the same input on
    the measured weights, the main dummy weighed as the sub dummy."""
    nets, _ = sar_model.read_weights()
    weights = np.array([values["w_subd" if net == "maind" else f"w_{net}"] for net in nets])
    vin = np.array([values[f"vin_{case}"] for case in CASES]) / values["vdd"]
    predicted = sar_model.convert(vin, weights, nets)
    converted = [code(values, case) for case in CASES]
    result = {"carry_error_lsb": float(max(abs(c - p) for c, p in zip(converted, predicted)))}
    for case, got, expected in zip(CASES, converted, predicted):
        result[f"code_{case}"] = float(got)
        result[f"predicted_{case}"] = float(expected)
    carry = int(values["carry"])
    result["level_lsb"] = values["level"] / values["vdd"] * 256
    result["predicted_pair"] = float(list(predicted) == [carry - 1, carry])
    return result


def main():
    return bench_output.main("carry", read, figures)


if __name__ == "__main__":
    sys.exit(main())
