# ---------------------------------------------------------------------------
# alternate.py    code shift and top excursion of alternating rail inputs
# ---------------------------------------------------------------------------

import sys

import bench_output
from bench_output import BenchError, positive, read_values

# case: the input's expected code, and the case with the same input after
# the other history
CASES = {1: 2, 2: 2, 3: 253, 4: 253}
PAIRS = ((1, 2), (3, 4))
BITS = 8
RAIL_MARGIN = 0.1         # a code bit must sit within this share of VDD of a rail


def read(path):
    names = ["vdd"]
    for case in CASES:
        names += [f"max_{case}", f"min_{case}"] + [f"bit_{case}{bit}" for bit in range(BITS)]
    values = read_values(path, names)
    positive(values, "vdd")
    return values


def code(values, case):
    vdd = values["vdd"]
    result = 0
    for bit in range(BITS):
        level = values[f"bit_{case}{bit}"] / vdd
        if level >= 1 - RAIL_MARGIN:
            result |= 1 << bit
        elif level > RAIL_MARGIN:
            raise BenchError(f"case {case}: code bit {bit} is {values[f'bit_{case}{bit}']:.3f} V, "
                             "neither low nor high")
    return result


def figures(values):
    """code_shift_lsb, the greatest code difference between the two
    histories of one input; excursion_v, the farthest top went beyond a
    rail in any case, zero inside the rails."""
    vdd = values["vdd"]
    codes = {case: code(values, case) for case in CASES}
    shift = max(abs(codes[first] - codes[second]) for first, second in PAIRS)
    excursion = max(max(values[f"max_{case}"] - vdd, -values[f"min_{case}"]) for case in CASES)
    result = {"code_shift_lsb": float(shift), "excursion_v": max(0.0, excursion)}
    result.update({f"code_{case}": float(codes[case]) for case in CASES})
    return result


def main():
    return bench_output.main("alternate", read, figures)


if __name__ == "__main__":
    sys.exit(main())
