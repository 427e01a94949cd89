# ---------------------------------------------------------------------------
# bench_output.py    reader of the name = value files that decks write
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

LINE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")


class BenchError(Exception):
    pass


def read_values(path, required, allowed=None):
    """Values of a deck's output file. A missing file, a line of any other
    form, a value that is not a finite number, a name written twice or not
    allowed, and a missing required name all fail. ALLOWED is a regular
    expression for further names."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no deck output {path}")
    values = {}
    for count, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.fullmatch(line)
        if not match:
            raise BenchError(f"{path}:{count}: unparsed line '{line.strip()}'")
        name, text = match.groups()
        if name not in required and not (allowed and re.fullmatch(allowed, name)):
            raise BenchError(f"{path}:{count}: {name} is not a figure of the bench")
        if name in values:
            raise BenchError(f"{path}:{count}: {name} is written twice")
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{path}:{count}: {name} is '{text}', not a number")
        if not math.isfinite(value):
            raise BenchError(f"{path}:{count}: {name} is {text}")
        values[name] = value
    for name in required:
        if name not in values:
            raise BenchError(f"{path}: no value {name}")
    return values


def positive(values, *names):
    for name in names:
        if values[name] <= 0:
            raise BenchError(f"{name} must be positive, not {values[name]}")


def main(name, read, figures):
    """Read NAME.txt from the run's folder, print the figures as
    name = value, and return the exit code; a bench error fails."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures(read(folder / f"{name}.txt"))
    except BenchError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    return 0


def signoff_files():
    """The header and netlist that signoff gives a command bench
    ($SIGNOFF_HEADER, $SIGNOFF_NETLIST); a missing one fails."""
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name) or not Path(os.environ[name]).is_file():
            raise BenchError(f"no file in {name}")
        paths.append(os.environ[name])
    return paths


def run_ngspice(folder, name, deck):
    """Write DECK to FOLDER/NAME.sp and run it there in batch mode with one
    thread, its output in NAME.log; a non-zero exit fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    if done.returncode:
        raise BenchError(f"ngspice exited with {done.returncode} in {folder}")
    return folder


def whole(text):
    """An argparse type: a whole number of at least 1."""
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number")
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not positive")
    return value


def run_folders(folder):
    """The run folders under FOLDER that a signoff sim left; none fails."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BenchError(f"no {folder}")
    found = sorted(run for run in folder.iterdir() if run.is_dir())
    if not found:
        raise BenchError(f"no runs in {folder}")
    return found
