# ---------------------------------------------------------------------------
# bench_output.py    reader of the name = value files that decks write
# ---------------------------------------------------------------------------

import math
import os
import re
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
