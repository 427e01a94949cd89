# ---------------------------------------------------------------------------
# settle.py    settling time of top after each DAC step
# ---------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

STEPS = ("msb", "down")
BAND_LSB = 0.5
MSB_LSB = 128             # the MSB test moves top by half of VREF
FINAL_SPAN = 0.5e-6       # the final value is the mean of the hold's last 0.5 us


class BenchError(Exception):
    pass


def read_edges(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no deck output {path}")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise BenchError(f"{path}: unparsed line '{line.strip()}'")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"{path}: {match.group(1)} is {match.group(2)}")
        if not np.isfinite(values[match.group(1)]):
            raise BenchError(f"{path}: {match.group(1)} is {match.group(2)}")
    for name in ("msb_edge", "down_edge", "hold", "vcm"):
        if name not in values:
            raise BenchError(f"{path}: no value {name}")
    return values


def read_wave(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no waveform {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}")
    if data.shape[1] < 2 or data.shape[0] < 10:
        raise BenchError(f"{path}: not a waveform of time and v(top)")
    if not np.all(np.isfinite(data[:, :2])):
        raise BenchError(f"{path}: a time or v(top) that is not a number")
    return data[:, 0], data[:, 1]


def settling(time, top, edge, hold, band):
    """Time from EDGE until top stays within BAND of its value at the end
    of the hold, in s."""
    end = edge + hold
    if time[-1] < end:
        raise BenchError(f"the waveform ends at {time[-1]:.3g} s, before the hold ends at {end:.3g} s")
    final_window = (time >= end - FINAL_SPAN) & (time <= end)
    if not np.any(final_window):
        raise BenchError(f"no point of the waveform in the last {FINAL_SPAN:.3g} s of the hold")
    final = float(np.mean(top[final_window]))
    inside = (time >= edge) & (time < end)
    outside = np.nonzero(inside & (np.abs(top - final) > band))[0]
    if outside.size == 0:
        return 0.0, final
    return float(time[outside[-1]] - edge), final


def figures(edges, time, top):
    msb_time, msb_final = settling(time, top, edges["msb_edge"], edges["hold"], float("inf"))
    lsb = abs(msb_final - edges["vcm"]) / MSB_LSB
    if lsb <= 0:
        raise BenchError("top did not move at the MSB test")
    band = BAND_LSB * lsb
    result = {}
    for step in STEPS:
        result[f"{step}_us"], _ = settling(time, top, edges[f"{step}_edge"], edges["hold"], band)
        result[f"{step}_us"] *= 1e6
    result["time_us"] = max(result[f"{step}_us"] for step in STEPS)
    result["lsb_top_mv"] = lsb * 1e3
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        edges = read_edges(folder / "settle_edges.txt")
        time, top = read_wave(folder / "settle.txt")
        result = figures(edges, time, top)
    except BenchError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
