# ---------------------------------------------------------------------------
# tran.py    comparator transient decks at three corners
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
LIBRARY = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
NETLIST = ROOT / "netlist" / "comparator.spice"
CORNERS = {"tt_1v80_27c": ("tt", 1.8, 27),
           "ss_1v62_m40c": ("ss", 1.62, -40),
           "ff_1v98_125c": ("ff", 1.98, 125)}
PERIOD = 10e-6
HALF = 5e-6
STEPS_MV = [2, -2, 0.5, -0.5, -2, 2, -0.5, 0.5, 2, 0.5, -0.5, -2]
RISE = 1e-9
LOAD = "10f"
RELTOL = "1e-4"


def deck(name, steps=STEPS_MV, prefix="tran"):
    corner, supply, temperature = CORNERS[name]
    middle = supply / 2
    points = [(0.0, middle + steps[0] * 1e-3)]
    for cycle, step in enumerate(steps[1:], start=1):
        start = cycle * PERIOD + 2e-6
        points.append((start, points[-1][1]))
        points.append((start + 10e-9, middle + step * 1e-3))
    pwl = " ".join(f"{t:.9g} {v:.9g}" for t, v in points)
    stop = len(steps) * PERIOD + HALF
    return f"""* {prefix}_{name}.spice    comparator transient at {name}

.lib {LIBRARY} {corner}
.include {ROOT / "cells" / "nfet_pair.spice"}
.include {ROOT / "cells" / "pfet_pair.spice"}
.include {NETLIST}
.temp {temperature}

Vdd VDD 0 {supply}
Vss VSS 0 0
Vinn inn 0 {middle}
Vinp inp 0 PWL({pwl})
Vclk clk 0 PULSE(0 {supply} {HALF} {RISE} {RISE} {HALF - RISE} {PERIOD})
Xdut inp inn clk out outb VDD VSS comparator
Cout out 0 {LOAD}
Coutb outb 0 {LOAD}
.ic v(out)={supply if steps[0] < 0 else 0} v(outb)={0 if steps[0] < 0 else supply}

.options reltol={RELTOL} abstol=1e-14 vntol=1e-7 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n {stop} 0 2n
wrdata {HERE}/{prefix}_{name}.dat v(clk) v(out) v(outb) v(xdut.left) v(xdut.right) v(xdut.x) v(xdut.y) i(Vdd)
.endc
.end
"""


def simulate(name, prefix="tran", **options):
    path = HERE / f"{prefix}_{name}.spice"
    path.write_text(deck(name, prefix=prefix, **options))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=HERE,
                            capture_output=True, text=True)
    (HERE / f"{prefix}_{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"ngspice failed on {path}")
    return np.loadtxt(HERE / f"{prefix}_{name}.dat", skiprows=1)


def crossing(time, wave, level, start, stop, rising):
    window = (time >= start) & (time <= stop)
    t, v = time[window], wave[window]
    above = v >= level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        edges = [k for k in edges if above[k + 1] == rising]
    if len(edges) == 0:
        return None
    k = edges[-1]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def average(time, wave, start, stop):
    window = (time >= start) & (time <= stop)
    return np.trapezoid(wave[window], time[window]) / (time[window][-1] - time[window][0])


def settle(time, waves, finals, tolerance, start, stop):
    window = (time >= start) & (time <= stop)
    late = np.zeros(window.sum(), dtype=bool)
    for wave, final in zip(waves, finals):
        late |= np.abs(wave[window] - final) > tolerance
    outside = np.nonzero(late)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    return time[window][min(k + 1, len(late) - 1)] - start


def report(name, data, steps=STEPS_MV, prefix="tran"):
    corner, supply, temperature = CORNERS[name]
    time, clk, out, outb, left, right, x, y, current = data.T
    current = -current
    print(f"== {prefix}_{name}.spice  ({corner}, {supply} V, {temperature} C)")
    print(" cycle  inp-inn/mV  out outb  ok  settle10%/ns  settle1%/ns  "
          "glitch/mV  Q/fC   hold out min/max  hold outb min/max  Ilow/nA  Ihigh/nA")
    errors = 0
    charges = []
    for cycle, step in enumerate(steps):
        rise = cycle * PERIOD + HALF + RISE / 2
        fall = rise + HALF
        decided_out = np.interp(fall - 10e-9, time, out) > supply / 2
        decided_outb = np.interp(fall - 10e-9, time, outb) > supply / 2
        expected = step > 0
        correct = decided_out == expected and decided_outb != expected
        errors += not correct
        finals = (supply * expected, supply * (not expected))
        settle10 = settle(time, (out, outb), finals, 0.1 * supply, rise, fall)
        settle1 = settle(time, (out, outb), finals, 0.01 * supply, rise, fall)
        window = (time >= rise) & (time <= fall)
        glitch = max(np.abs(out[window] - finals[0]).max(),
                     np.abs(outb[window] - finals[1]).max()) if cycle and \
            (steps[cycle - 1] > 0) == expected else float("nan")
        charge = average(time, current, cycle * PERIOD, (cycle + 1) * PERIOD) * PERIOD
        if cycle:
            charges.append(charge)
        hold = (time >= fall + RISE) & (time <= fall + HALF)
        hold_out = (out[hold].min(), out[hold].max())
        hold_outb = (outb[hold].min(), outb[hold].max())
        idle_low = average(time, current, rise - 600e-9, rise - 100e-9)
        idle_high = average(time, current, fall - 600e-9, fall - 100e-9)
        print(f" {cycle:5d}  {step:+9.2f}  {int(decided_out):3d}  {int(decided_outb):3d}  "
              f"{'yes' if correct else 'NO ':3s}  {settle10 * 1e9:11.2f}  {settle1 * 1e9:11.2f}  "
              f"{glitch * 1e3:9.1f}  {charge * 1e15:5.1f}  {hold_out[0]:7.3f} {hold_out[1]:6.3f}  "
              f"{hold_outb[0]:7.3f} {hold_outb[1]:6.3f}  {idle_low * 1e9:7.3f}  {idle_high * 1e9:7.3f}")
    mean = np.mean(charges)
    print(f" cycles 1..{len(steps) - 1}: charge per cycle {mean * 1e15:.1f} fC "
          f"(min {min(charges) * 1e15:.1f}, max {max(charges) * 1e15:.1f}), "
          f"average supply current at 100 kHz {mean / PERIOD * 1e9:.2f} nA, errors {errors}")
    return errors


if __name__ == "__main__":
    names = sys.argv[1:] or list(CORNERS)
    for name in names:
        report(name, simulate(name))
