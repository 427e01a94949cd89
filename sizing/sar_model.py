# ---------------------------------------------------------------------------
# sar_model.py    behavioural split-capacitor SAR loop and its linearity
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BITS = 8


class ModelError(Exception):
    pass


def read_weights(path=ROOT / "design" / "weights.tcl"):
    """Net names and unit counts of the array, in the order of the list."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no weight list {path}")
    body = re.search(r"set weights \{(.*?)\}", path.read_text(), re.S)
    if not body:
        raise ModelError(f"{path} holds no weight list")
    fields = body.group(1).split()
    if not fields or len(fields) % 2:
        raise ModelError(f"{path}: the weight list is not net and weight pairs")
    nets, counts = fields[0::2], fields[1::2]
    if not all(re.fullmatch(r"[0-9]+", count) and int(count) > 0 for count in counts):
        raise ModelError(f"{path}: a weight is not a positive integer")
    return nets, [int(count) for count in counts]


def split_groups(nets):
    """Index of each group of the split array: main and sub bits by weight
    2**k, and the two dummies."""
    needed = [f"main{k}" for k in range(BITS - 1)] + [f"sub{k}" for k in range(BITS - 1)] \
        + ["maind", "subd"]
    missing = [net for net in needed if net not in nets]
    if missing:
        raise ModelError(f"the weight list has no net {missing[0]}")
    return {net: nets.index(net) for net in needed}


def high_matrix(nets):
    """0/1 matrix, code by group: the groups tied to VREF while the lowest
    set bit of each code 1..255 is tested, in split switching. The MSB test
    holds SUB and the sub dummy high; a 1 raises MAIN of the next weight and
    a 0 lowers SUB of it."""
    index = split_groups(nets)
    matrix = np.zeros((2 ** BITS - 1, len(nets)))
    for code in range(1, 2 ** BITS):
        row = matrix[code - 1]
        for k in range(BITS - 1):
            row[index[f"sub{k}"]] = 1
        row[index["subd"]] = 1
        lowest = (code & -code).bit_length() - 1
        for bit in range(BITS - 1, lowest, -1):
            group = bit - 1
            if (code >> bit) & 1:
                row[index[f"main{group}"]] = 1
            else:
                row[index[f"sub{group}"]] = 0
    return matrix


def transitions(groups, nets):
    """Input levels, as a fraction of VREF, at which the code steps from
    n - 1 to n for n = 1..255. GROUPS holds the capacitance of each net,
    one row per sample."""
    groups = np.atleast_2d(np.asarray(groups, dtype=float))
    if groups.shape[1] != len(nets):
        raise ModelError(f"{groups.shape[1]} group values for {len(nets)} nets")
    return groups @ high_matrix(nets).T / groups.sum(axis=1, keepdims=True)


def dnl_inl(levels):
    """DNL and INL in LSB against the endpoint line, per sample and code."""
    levels = np.atleast_2d(levels)
    lsb = (levels[:, -1] - levels[:, 0]) / (levels.shape[1] - 1)
    if np.any(lsb <= 0):
        raise ModelError("the transitions do not rise from code 1 to code 255")
    dnl = np.diff(levels, axis=1) / lsb[:, None] - 1
    steps = np.arange(levels.shape[1])
    inl = (levels - levels[:, :1]) / lsb[:, None] - steps
    return dnl, inl


def worst(levels):
    """Largest |DNL| and |INL| of each sample."""
    dnl, inl = dnl_inl(levels)
    return np.abs(dnl).max(axis=1), np.abs(inl).max(axis=1)


def convert(vin, groups, nets, noise=0.0, offset=0.0, seed=1):
    """Codes of inputs VIN (fraction of VREF) by the split-switching loop.
    Each decision sees the input plus OFFSET plus, where NOISE is above
    zero, a fresh Gaussian draw of that size (fractions of VREF, referred
    to the input, drawn from SEED)."""
    index = split_groups(nets)
    groups = np.asarray(groups, dtype=float)
    total = groups.sum()
    high = np.zeros(len(nets))
    for k in range(BITS - 1):
        high[index[f"sub{k}"]] = 1
    high[index["subd"]] = 1
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    rng = np.random.default_rng(seed) if noise > 0 else None
    codes = np.zeros(vin.shape, dtype=int)
    state = np.tile(high, (vin.size, 1))
    for bit in range(BITS - 1, -1, -1):
        level = state @ groups / total
        seen = vin + offset + (noise * rng.standard_normal(vin.size) if rng else 0.0)
        decision = seen > level
        codes |= decision.astype(int) << bit
        if bit:
            group = bit - 1
            state[decision, index[f"main{group}"]] = 1
            state[~decision, index[f"sub{group}"]] = 0
    return codes


def monte_carlo(counts, sigma, samples, seed, nets):
    """Group capacitances, in units, of SAMPLES arrays whose units each
    deviate by a relative SIGMA."""
    rng = np.random.default_rng(seed)
    groups = np.empty((samples, len(counts)))
    for column, count in enumerate(counts):
        units = 1 + sigma * rng.standard_normal((samples, count))
        groups[:, column] = units.sum(axis=1)
    return groups
