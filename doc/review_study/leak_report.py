# ------------------------------------------------------------
# leak_report.py: leakage charge tables from the case 1 runs
# ------------------------------------------------------------
import numpy as np

corners = [("ff_1v98_125c", 1.98), ("tt_1v80_27c", 1.80), ("ss_1v62_125c", 1.62)]
lengths = ["0.15", "0.18", "0.25", "0.35", "0.5", "1.0"]
unit_nominal = 34.445e-15
unit_low = 29.269e-15
period = 10e-6
parasitic_attenuation = 1 / 1.1
cycles = 8


def load(name):
    data = np.loadtxt(name)
    return data[:, 0], data[:, 1::2]


def at(top, current, volts):
    return np.interp(volts, top, current)


def charges(top, current, vdd, attenuation=1.0):
    vcm = vdd / 2
    high_worst = at(top, current, vcm + attenuation * vdd / 2) * period
    low_worst = -at(top, current, vcm - attenuation * vdd / 2) * period
    high_walk = sum(at(top, current, vcm + attenuation * vdd / 2 ** k) for k in range(1, cycles + 1)) * period
    low_walk = -sum(at(top, current, vcm - attenuation * vdd / 2 ** k) for k in range(1, cycles + 1)) * period
    return abs(high_worst), abs(low_worst), abs(high_walk), abs(low_walk)


def lsb(charge, vdd, unit=unit_nominal):
    return charge / (unit * vdd)


# single devices and the 1/2 gate against length
print("### Off current into the top-side terminal, W = 1 um (leak_<corner>.sp)\n")
print("| corner | L (um) | NMOS, top = VDD | PMOS, top = VDD | NMOS, top = 0 | PMOS, top = 0 | gate N1+P2, top = VDD | gate N1+P2, top = 0 |")
print("|---|---|---|---|---|---|---|---|")
for corner, vdd in corners:
    top, current = load(f"leak_{corner}.dat")
    for index, length in enumerate(lengths):
        n, p, g = current[:, 3 * index], current[:, 3 * index + 1], current[:, 3 * index + 2]
        row = [at(top, n, vdd), at(top, p, vdd), at(top, n, 0), at(top, p, 0), at(top, g, vdd), at(top, g, 0)]
        print(f"| {corner} | {length} | " + " | ".join(f"{value * 1e12:.3g} pA" for value in row) + " |")

# charge of the 1/2 gate against length
print("\n### Charge lost by the N 1 um + P 2 um gate (leak_<corner>.sp)\n")
print("| corner | L (um) | worst 10 us | 80 us at full swing | 80 us, binary walk | LSB, worst 10 us | LSB, 80 us full swing | LSB, walk | LSB, walk, 10 % top parasitic |")
print("|---|---|---|---|---|---|---|---|---|")
for corner, vdd in corners:
    top, current = load(f"leak_{corner}.dat")
    for index, length in enumerate(lengths):
        gate = current[:, 3 * index + 2]
        high_worst, low_worst, high_walk, low_walk = charges(top, gate, vdd)
        worst = max(high_worst, low_worst)
        walk = max(high_walk, low_walk)
        shrunk = max(charges(top, gate, vdd, parasitic_attenuation)[2:])
        print(f"| {corner} | {length} | {worst * 1e15:.3g} fC | {cycles * worst * 1e15:.3g} fC | {walk * 1e15:.3g} fC "
              f"| {lsb(worst, vdd):.3g} | {lsb(cycles * worst, vdd):.3g} | {lsb(walk, vdd):.3g} | {lsb(shrunk, vdd):.3g} |")

# candidate gates
sizes = [line.split() for line in open("cand_sizes.txt")]
print("\n### Candidate gates, charge over a conversion (cand_<corner>.sp)\n")
print("| corner | gate | I, top = VDD | I, top = 0 | 80 us at full swing | LSB, 80 us full swing | LSB, walk | LSB, walk, 10 % top parasitic | LSB, 80 us at cap_low |")
print("|---|---|---|---|---|---|---|---|---|")
for corner, vdd in corners:
    top, current = load(f"cand_{corner}.dat")
    for index, (name, nw, nl, pw, pl) in enumerate(sizes):
        gate = current[:, index]
        high_worst, low_worst, high_walk, low_walk = charges(top, gate, vdd)
        worst = max(high_worst, low_worst)
        walk = max(high_walk, low_walk)
        shrunk = max(charges(top, gate, vdd, parasitic_attenuation)[2:])
        label = f"N {nw}/{nl}" + (f" + P {pw}/{pl}" if pw != "0" else "")
        print(f"| {corner} | {label} | {at(top, gate, vdd) * 1e12:.3g} pA | {at(top, gate, 0) * 1e12:.3g} pA "
              f"| {cycles * worst * 1e15:.3g} fC | {lsb(cycles * worst, vdd):.3g} | {lsb(walk, vdd):.3g} | {lsb(shrunk, vdd):.3g} "
              f"| {lsb(cycles * worst, vdd, unit_low):.3g} |")
