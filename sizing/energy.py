# ---------------------------------------------------------------------------
# energy.py    reference energy of conventional and split switching
# ---------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np

MAX_BITS = 12


class EnergyError(Exception):
    pass


# ----------------------------------------------------------------- arrays ---

def conventional_array(bits):
    """Unit counts of the binary array and its terminating unit, which
    stays at ground."""
    return [2 ** k for k in range(bits - 1, -1, -1)] + [1]


def split_array(bits):
    """Unit counts of the split array: the main array 2**(N-2) .. 1 and its
    dummy, then the MSB sub-array 2**(N-2) .. 1 and its dummy."""
    half = [2 ** k for k in range(bits - 2, -1, -1)]
    return half + [1] + half + [1]


def conventional_states(bits, code):
    """Bottom-plate states (1 at VREF) of each test of a conversion that
    ends in CODE: the MSB test, then for each decision the previous
    capacitor stays up (1) or returns to ground (0) and the next goes up."""
    states = []
    state = [0] * (bits + 1)
    state[0] = 1
    states.append(list(state))
    for step in range(1, bits):
        if not (code >> (bits - step)) & 1:
            state[step - 1] = 0
        state[step] = 1
        states.append(list(state))
    return states


def split_states(bits, code):
    """States of the split array: the MSB test raises the whole sub-array
    with its dummy; an up decision raises the main capacitor of the next
    weight, a down decision lowers the sub capacitor of that weight."""
    half = bits - 1
    state = [0] * (half + 1) + [1] * (half + 1)
    states = [list(state)]
    for step in range(1, bits):
        group = step - 1
        if (code >> (bits - step)) & 1:
            state[group] = 1
        else:
            state[half + 1 + group] = 0
        states.append(list(state))
    return states


# ------------------------------------------------------------ the thesis ---

def transition_charge(units, before, after, unit_f, vref, top_f, bottom_f, held=False):
    """Charge drawn from VREF in one transition. Each capacitor C at VREF
    afterwards takes C times the change of the voltage across it; the top
    plate moves by the change of the bottom plates' weighted mean, divided
    down by the top parasitic, or not at all when the reset HELD it. A
    bottom-plate parasitic per unit is charged from VREF when its plate
    rises. A state may hold a fraction of VREF (a plate at VIN)."""
    total = sum(units) * unit_f
    step = sum(u * (a - b) for u, a, b in zip(units, after, before)) * unit_f * vref
    top_change = 0.0 if held else step / (total + top_f)
    charge = 0.0
    for count, old, new in zip(units, before, after):
        if new:
            charge += count * unit_f * ((new - old) * vref - top_change)
            charge += count * bottom_f * (new - old) * vref
    return charge


def conversion_energy(units, states, unit_f, vref, top_f=0.0, bottom_f=0.0):
    """Energy from VREF over one conversion, starting from every bottom
    plate at ground after sampling."""
    energy = 0.0
    before = [0] * len(units)
    for after in states:
        energy += vref * transition_charge(units, before, after, unit_f, vref, top_f, bottom_f)
        before = after
    return energy


def average_energy(bits, mode, unit_f, vref, top_f=0.0, bottom_f=0.0):
    """Energy per conversion averaged over all 2**bits codes."""
    check_inputs(bits, unit_f, vref, top_f, bottom_f)
    units, states = arrays(mode, bits)
    codes = range(2 ** bits)
    return sum(conversion_energy(units, states(bits, code), unit_f, vref, top_f, bottom_f)
               for code in codes) / 2 ** bits


def two_bit():
    """The thesis's 2-bit transition energies in units of C0 VREF**2."""
    conventional = conventional_array(2)
    split = split_array(2)
    start = [0, 0, 0]
    msb = [1, 0, 0]
    return {
        "msb": transition_charge(conventional, start, msb, 1.0, 1.0, 0.0, 0.0),
        "up": transition_charge(conventional, msb, [1, 1, 0], 1.0, 1.0, 0.0, 0.0),
        "down": transition_charge(conventional, msb, [0, 1, 0], 1.0, 1.0, 0.0, 0.0),
        "split_msb": transition_charge(split, [0, 0, 0, 0], [0, 0, 1, 1], 1.0, 1.0, 0.0, 0.0),
        "split_up": transition_charge(split, [0, 0, 1, 1], [1, 0, 1, 1], 1.0, 1.0, 0.0, 0.0),
        "split_down": transition_charge(split, [0, 0, 1, 1], [0, 0, 0, 1], 1.0, 1.0, 0.0, 0.0),
    }


# -------------------------------------------------------------- nodal ---

def nodal_energy(units, states, unit_f, vref, top_f=0.0, bottom_f=0.0):
    """The same energy from a nodal solve: the capacitance matrix of the top
    node and the driven bottom nodes, the top voltage from its charge, and
    the charge that leaves the VREF source as the change of the charge on
    the nodes it drives."""
    count = len(units)
    size = count + 1
    matrix = np.zeros((size, size))
    for index, units_here in enumerate(units, start=1):
        c = units_here * unit_f
        matrix[0, 0] += c
        matrix[index, index] += c + units_here * bottom_f
        matrix[0, index] -= c
        matrix[index, 0] -= c
    matrix[0, 0] += top_f

    def node_charges(state, top_charge):
        bottoms = np.array(state, dtype=float) * vref
        top = (top_charge - matrix[0, 1:] @ bottoms) / matrix[0, 0]
        voltages = np.concatenate(([top], bottoms))
        return matrix @ voltages

    energy = 0.0
    before = node_charges([0] * count, 0.0)
    for state in states:
        after = node_charges(state, 0.0)
        drawn = sum(after[1 + k] - before[1 + k] for k in range(count) if state[k])
        energy += vref * drawn
        before = after
    return energy


# ------------------------------------------------------------ whole cycle ---

def cycle_charges(units, states, unit_f, vref, vin, top_f=0.0, bottom_f=0.0):
    """Charge from VREF in the two parts of the ten-period cycle of a code
    converted after itself (plan section 2): the acquisition, where the
    reset period takes the bottom plates from the last test state to the
    MSB test state with top held and the tracking period draws nothing (the
    VREF devices are off); and the decisions, from the plates at VIN (a
    fraction of VREF) to the MSB test state with top floating, then each
    test after it."""
    last, msb = states[-1], states[0]
    acquisition = transition_charge(units, last, msb, unit_f, vref, top_f, bottom_f, held=True)
    before = [vin] * len(units)
    decisions = 0.0
    for after in states:
        decisions += transition_charge(units, before, after, unit_f, vref, top_f, bottom_f)
        before = after
    return acquisition, decisions


def cycle_average(bits, mode, unit_f, vref, top_f=0.0, bottom_f=0.0):
    """Energy from VREF of the acquisition and of the decisions, each
    averaged over all codes, VIN at the middle of each code."""
    check_inputs(bits, unit_f, vref, top_f, bottom_f)
    units, states = arrays(mode, bits)
    parts = np.zeros(2)
    for code in range(2 ** bits):
        vin = (code + 0.5) / 2 ** bits
        parts += cycle_charges(units, states(bits, code), unit_f, vref, vin, top_f, bottom_f)
    return tuple(vref * parts / 2 ** bits)


def arrays(mode, bits):
    if mode == "conventional":
        return conventional_array(bits), conventional_states
    if mode == "split":
        return split_array(bits), split_states
    raise EnergyError(f"mode {mode} is not conventional or split")


# ---------------------------------------------------------- charge solve ---

class Network:
    """Capacitances among the top plate (node 0), the bottom-plate groups
    (nodes 1..G), VREF's net (node G + 1) and one node for every other net,
    which holds still (node G + 2). COUPLING is a symmetric matrix of
    capacitances between nodes, in F."""

    def __init__(self, coupling):
        coupling = np.array(coupling, dtype=float)
        if coupling.ndim != 2 or coupling.shape[0] != coupling.shape[1] or coupling.shape[0] < 4:
            raise EnergyError("the coupling matrix is not square with four nodes or more")
        if not np.all(np.isfinite(coupling)) or np.any(coupling < 0) \
                or not np.allclose(coupling, coupling.T):
            raise EnergyError("the coupling matrix is not symmetric, finite and non-negative")
        np.fill_diagonal(coupling, 0.0)
        self.groups = coupling.shape[0] - 3
        self.matrix = np.diag(coupling.sum(axis=1)) - coupling
        if self.matrix[0, 0] <= 0:
            raise EnergyError("the top plate has no capacitance")

    def voltages(self, bottoms, top):
        return np.concatenate(([top], bottoms, [1.0, 0.0]))

    def floating_top(self, bottoms, top_charge):
        rest = self.voltages(bottoms, 0.0)
        return (top_charge - self.matrix[0] @ rest) / self.matrix[0, 0]

    def drawn(self, before, after, to_vref):
        """Charge from VREF, in F times VREF, between two sets of node
        voltages: the change on VREF's net and on every group tied to VREF
        after the transition."""
        change = self.matrix @ (after - before)
        return change[self.groups + 1] + sum(change[1 + k] for k in range(self.groups) if to_vref[k])

    def cycle(self, states, vin, vcm=0.5):
        """Charge from VREF, in F times VREF, of the reset period, the
        tracking period and the decisions of one cycle; STATES are the test
        states of the code (1 at VREF), VIN and VCM fractions of VREF."""
        last, msb = (np.array(state, dtype=float) for state in (states[-1], states[0]))
        if last.size != self.groups:
            raise EnergyError(f"{last.size} groups in a state, not {self.groups}")
        start = self.voltages(last, vcm)
        reset_end = self.voltages(msb, vcm)
        tracked = self.voltages(np.full(self.groups, vin), vcm)
        reset = self.drawn(start, reset_end, msb)
        track = self.drawn(reset_end, tracked, np.zeros(self.groups))
        return (reset, track, sum(self.decisions(states, vin, vcm)))

    def decisions(self, states, vin, vcm=0.5):
        """Charge from VREF, in F times VREF, of each test of the
        conversion, the MSB test from the plates at VIN first."""
        tracked = self.voltages(np.full(self.groups, vin), vcm)
        top_charge = (self.matrix @ tracked)[0]
        charges, before = [], tracked
        for state in states:
            bottoms = np.array(state, dtype=float)
            after = self.voltages(bottoms, self.floating_top(bottoms, top_charge))
            charges.append(self.drawn(before, after, bottoms))
            before = after
        return charges


def ideal_network(units, unit_f, top_f=0.0, bottom_f=0.0):
    """The array of UNITS with its top parasitic and a bottom parasitic
    per unit, both to the still node."""
    size = len(units) + 3
    coupling = np.zeros((size, size))
    for index, count in enumerate(units, start=1):
        coupling[0, index] = coupling[index, 0] = count * unit_f
        coupling[index, size - 1] = coupling[size - 1, index] = count * bottom_f
    coupling[0, size - 1] = coupling[size - 1, 0] = top_f
    return Network(coupling)


def core_states(mode, code, nets, bits=8):
    """Test states of CODE over the core's groups NETS (main6..main0,
    maind, sub6..sub0, subd in any order): split mode as split_states;
    conventional mode drives the SUB groups and SUBD as the MSB and MAIN
    in the usual way, the main dummy low."""
    index = {net: nets.index(net) for net in nets}
    half = bits - 1
    needed = [f"main{k}" for k in range(half)] + [f"sub{k}" for k in range(half)] + ["maind", "subd"]
    if sorted(needed) != sorted(nets):
        raise EnergyError(f"the groups {nets} are not those of an {bits}-bit split array")
    if mode == "split":
        order = [f"main{k}" for k in range(half - 1, -1, -1)] + ["maind"] \
            + [f"sub{k}" for k in range(half - 1, -1, -1)] + ["subd"]
        source = split_states(bits, code)
        picks = [[(net, value) for net, value in zip(order, state)] for state in source]
    elif mode == "conventional":
        source = conventional_states(bits, code)
        picks = []
        for state in source:
            pairs = [(f"sub{k}", state[0]) for k in range(half)] + [("subd", state[0])]
            pairs += [(f"main{half - i}", state[i]) for i in range(1, half + 1)]
            pairs.append(("maind", state[half + 1]))
            picks.append(pairs)
    else:
        raise EnergyError(f"mode {mode} is not conventional or split")
    states = []
    for pairs in picks:
        row = [0] * len(nets)
        for net, value in pairs:
            row[index[net]] = value
        states.append(row)
    return states


# ------------------------------------------------------------------ input ---

def check_inputs(bits, unit_f, vref, top_f, bottom_f):
    if not isinstance(bits, int) or isinstance(bits, bool):
        raise EnergyError(f"bits {bits!r} is not a whole number")
    if not 2 <= bits <= MAX_BITS:
        raise EnergyError(f"bits {bits} is outside 2 to {MAX_BITS}")
    for name, value, least in (("unit", unit_f, 1e-30), ("vref", vref, 1e-30),
                               ("top parasitic", top_f, 0.0),
                               ("bottom parasitic", bottom_f, 0.0)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < least:
            raise EnergyError(f"{name} {value!r} must be a finite number of at least {least:g}")


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number")
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite number")
    return value


def whole(text):
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number")


def main(argv=None):
    parser = argparse.ArgumentParser(description="reference energy of SAR switching schemes")
    parser.add_argument("--bits", type=whole, required=True)
    parser.add_argument("--unit-f", type=number, required=True, help="unit capacitor C0, F")
    parser.add_argument("--vref", type=number, required=True, help="reference voltage, V")
    parser.add_argument("--top-parasitic-f", type=number, default=0.0)
    parser.add_argument("--bottom-parasitic-f", type=number, default=0.0,
                        help="bottom-plate parasitic per unit, F")
    arguments = parser.parse_args(argv)
    try:
        values = {mode: average_energy(arguments.bits, mode, arguments.unit_f, arguments.vref,
                                       arguments.top_parasitic_f, arguments.bottom_parasitic_f)
                  for mode in ("conventional", "split")}
    except EnergyError as error:
        print(f"energy: {error}", file=sys.stderr)
        return 2
    print(f"conventional_pj = {values['conventional'] * 1e12:.6g}")
    print(f"split_pj = {values['split'] * 1e12:.6g}")
    print(f"saving_pct = {(1 - values['split'] / values['conventional']) * 100:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
