# ---------------------------------------------------------------------------
# flip.py    binary search for the input at which the decision flips
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

import tran

SEARCH_CYCLES = 12


def decide(name, history_mv, trial_mv, tag):
    data = tran.simulate(name, prefix="flip", steps=[history_mv, trial_mv])
    time, out = data[:, 0], data[:, 2]
    decided = np.interp(2 * tran.PERIOD - 10e-9, time, out)
    return decided > tran.CORNERS[name][1] / 2


def search(name, history_mv, span_mv=2.0):
    low, high = -span_mv, span_mv
    for step in range(SEARCH_CYCLES):
        trial = (low + high) / 2
        if decide(name, history_mv, trial, "flip"):
            high = trial
        else:
            low = trial
    return (low + high) / 2, (high - low) / 2


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if len(arguments) > 1 and arguments[0] == "--netlist":
        tran.NETLIST = Path(arguments[1]).resolve()
        arguments = arguments[2:]
    name = arguments[0] if arguments else "tt_1v80_27c"
    span = float(arguments[1]) if len(arguments) > 1 else 2.0
    for history in (+10, -10):
        point, resolution = search(name, history, span)
        print(f"{name}  previous decision {'out=1' if history > 0 else 'out=0'}:"
              f"  flip at inp-inn = {point * 1e3:+.2f} uV (+/- {resolution * 1e3:.2f} uV)")
