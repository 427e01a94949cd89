# ---------------------------------------------------------------------------
# fft.py    coherent FFT of the core's codes: enob, sndr_db and sfdr_db
# ---------------------------------------------------------------------------
# As the command of bench fft it cuts the record of POINTS conversions into
# pieces of PIECE samples, runs each piece as benches/fft.sp in its own
# folder (one ngspice process, one thread, JOBS of them at a time), each
# piece starting with a full conversion of the sample before it, and
# prints the figures of the whole record. With --codes it prints the
# figures of a code record and simulates nothing.

import argparse
import concurrent.futures
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_output import BenchError, read_values, run_ngspice, signoff_files, whole  # noqa: E402
import sar_code  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "fft.sp"
BITS = 8
CODES = 2 ** BITS
POINTS = 64
CYCLES = 29
PIECE = 8
CODES_FILE = "fft_codes.txt"
FIGURES_FILE = "fft_figures.txt"
# the larger neighbour of the signal bin must stay this far below it, or
# the record is not coherent (a sine of 7.3 cycles in 64 points leaves
# about -10 dBc there; an ideal 8-bit quantiser about -65 dBc)
LEAKAGE_DBC = -40.0
PARAMETERS = re.compile(r"(?m)^\.param first=\S+ count=\S+ points=\S+ cycles=\S+ amplitude_dbfs=(\S+)$")


# --------------------------------------------------------------- spectrum ---

def check_record(codes, points, cycles):
    """The codes as a float array: POINTS whole codes of 0..255, CYCLES
    prime to POINTS and below POINTS / 2."""
    if points < 16 or cycles < 1 or 2 * cycles >= points or math.gcd(points, cycles) != 1:
        raise BenchError(f"{cycles} cycles in {points} points is not a coherent record "
                         "(cycles prime to points, below points / 2, 16 points or more)")
    values = np.asarray(codes, dtype=float)
    if values.shape != (points,):
        raise BenchError(f"{values.size} codes, not {points}")
    if not np.all(np.isfinite(values)) or np.any(values != np.round(values)) \
            or values.min() < 0 or values.max() > CODES - 1:
        raise BenchError(f"a code is not a whole number from 0 to {CODES - 1}")
    return values


def spectrum(codes, points, cycles):
    """Power of each bin 1..points/2 of the record, one-sided, in LSB**2."""
    values = check_record(codes, points, cycles)
    bins = np.fft.rfft(values - values.mean()) / points
    power = 2 * np.abs(bins) ** 2
    power[0] = 0.0
    power[-1] /= 2          # the bin at points / 2 has no mirror
    return power


def figures(codes, points, cycles):
    """SNDR of the signal bin against every other bin but DC, SFDR against
    the largest other bin, ENOB as (SNDR - 1.76 dB) / 6.02 dB at the
    record's own amplitude, and that amplitude in dB of full scale."""
    power = spectrum(codes, points, cycles)
    signal = power[cycles]
    if signal <= 0:
        raise BenchError("the signal bin is empty")
    leakage = max(power[cycles - 1], power[cycles + 1] if cycles + 1 < power.size else 0.0)
    if leakage > 0 and 10 * math.log10(leakage / signal) > LEAKAGE_DBC:
        raise BenchError(f"a bin beside the signal holds {10 * math.log10(leakage / signal):.1f} dBc: "
                         "the record is not coherent")
    others = np.delete(power, [0, cycles])
    noise = others.sum()
    spur = others.max()
    if noise <= 0:
        raise BenchError("the record holds no noise or distortion at all")
    sndr = 10 * math.log10(signal / noise)
    harmonic = int(np.argmax(np.where(np.arange(power.size) == cycles, 0.0, power)))
    return {
        "enob": (sndr - 1.76) / 6.02,
        "sndr_db": sndr,
        "sfdr_db": 10 * math.log10(signal / spur),
        "signal_dbfs": 10 * math.log10(signal / (CODES / 2) ** 2 * 2),
        "spur_bin": float(harmonic),
    }


def read_codes(path, points):
    """The record code_0 .. code_{points-1} of a code file."""
    values = read_values(path, [f"code_{index}" for index in range(points)])
    return [values[f"code_{index}"] for index in range(points)]


def write_codes(path, codes):
    Path(path).write_text("".join(f"code_{index} = {code}\n" for index, code in enumerate(codes)))


# ------------------------------------------------------------ simulation ---

def pieces(points, piece):
    """(first, count) of each run: conversion 0 is sample FIRST, the last
    of the piece before, and conversions 1..COUNT are the piece's samples."""
    if piece < 1 or points % piece:
        raise BenchError(f"pieces of {piece} do not divide {points} points")
    return [((start - 1) % points, piece) for start in range(0, points, piece)]


def piece_deck(header, netlist, first, count, points, cycles):
    """fft.sp under the corner's header and the core's netlist, with the
    piece's parameters."""
    text = DECK.read_text()
    match = PARAMETERS.search(text)
    if not match:
        raise BenchError(f"{DECK} has no .param line of first, count, points, cycles and amplitude")
    line = (f".param first={first} count={count} points={points} cycles={cycles} "
            f"amplitude_dbfs={match.group(1)}")
    title, body = text.split("\n", 1)
    body = PARAMETERS.sub(line, body).replace("$ROOT", str(ROOT))
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def piece_codes(folder, count):
    """Codes of conversions 0..COUNT of a piece from its fft.txt."""
    names = ["vdd"] + [f"bit_{10 * n + k}" for n in range(count + 1) for k in range(BITS)]
    values = read_values(Path(folder) / "fft.txt", names)
    codes = []
    for n in range(count + 1):
        text = "\n".join(f"code{k} = {values[f'bit_{10 * n + k}']}" for k in range(BITS))
        try:
            codes.append(sar_code.read_bits(text, values["vdd"]))
        except sar_code.CodeError as error:
            raise BenchError(f"{folder}: conversion {n}: {error}")
    return codes


def simulate(folder, header, netlist, points, cycles, piece, jobs):
    """The whole record and the codes that each piece's first conversion
    gave for the sample before it."""
    plan = pieces(points, piece)
    decks = [(Path(folder) / f"piece_{index}", piece_deck(header, netlist, first, count, points, cycles))
             for index, (first, count) in enumerate(plan)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(lambda item: run_ngspice(item[0], "fft", item[1]), decks))
    record = [None] * points
    restarts = []
    for (first, count), where in zip(plan, done):
        codes = piece_codes(where, count)
        restarts.append((first, codes[0]))
        for n in range(1, count + 1):
            record[(first + n) % points] = codes[n]
    if any(code is None for code in record):
        raise BenchError("a sample of the record was not converted")
    changed = sum(1 for sample, code in restarts if record[sample] != code)
    return record, changed


# ------------------------------------------------------------------- main ---

def main(argv=None):
    parser = argparse.ArgumentParser(description="coherent FFT of the core's codes")
    parser.add_argument("--codes", help="figures of this code file, with no simulation")
    parser.add_argument("--points", type=whole, default=POINTS)
    parser.add_argument("--cycles", type=whole, default=CYCLES)
    parser.add_argument("--piece", type=whole, default=PIECE, help="samples in one ngspice run")
    parser.add_argument("--jobs", type=whole, default=1, help="ngspice runs at a time")
    arguments = parser.parse_args(argv)
    extra = {}
    try:
        if arguments.codes:
            codes = read_codes(arguments.codes, arguments.points)
        else:
            folder = Path(os.environ.get("SIGNOFF_DIR", "."))
            header, netlist = signoff_files()
            codes, changed = simulate(folder, header, netlist, arguments.points, arguments.cycles, arguments.piece, arguments.jobs)
            write_codes(folder / CODES_FILE, codes)
            extra = {"points": arguments.points, "cycles": arguments.cycles, "restart_changes": changed}
        result = figures(codes, arguments.points, arguments.cycles)
        text = "".join(f"{name} = {value:.6g}\n" for name, value in {**result, **extra}.items())
        if not arguments.codes:
            (folder / FIGURES_FILE).write_text(text)
    except (BenchError, OSError) as error:
        print(f"fft: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
