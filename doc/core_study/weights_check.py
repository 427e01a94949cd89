# ---------------------------------------------------------------------------
# weights_check.py    read weights against the held top plate's response
# ---------------------------------------------------------------------------
# usage: python3 doc/core_study/weights_check.py RUN_FOLDER
# RUN_FOLDER is a folder that the linearity bench left (header.spice,
# cells.spice, linearity_weights.txt). weights_ac.sp runs there under
# signoff's start-up lines, so it draws the same mismatch sample.

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sizing"))
import linearity  # noqa: E402
import sar_model  # noqa: E402
from bench_output import BenchError  # noqa: E402

DECK = ROOT / "benches" / "weights_ac.sp"
STARTUP = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
           "set ngbehavior=hsa"]


def simulate(folder):
    """|v(top)| of each raised group, and the CPU seconds of the run."""
    lines = DECK.read_text().splitlines()
    deck = [lines[0], f".include {folder / 'header.spice'}", f".include {folder / 'cells.spice'}"] + lines[1:]
    path = folder / "weights_ac.sp"
    path.write_text("\n".join(deck) + "\n")
    init = folder / "startup"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("\n".join(STARTUP) + "\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(init), OMP_NUM_THREADS="1"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    (folder / "weights_ac.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise BenchError(f"ngspice exited with {result.returncode}; see {folder / 'weights_ac.log'}")
    found = dict(re.findall(r"^w_(\w+) = (\S+)$", result.stdout, re.M))
    return {group: float(value) for group, value in found.items()}, cpu


def main():
    parser = argparse.ArgumentParser(description="read weights against the held top plate's response")
    parser.add_argument("folder", type=Path)
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    nets, _ = sar_model.read_weights()
    switched = [net for net in nets if net != "maind"]
    try:
        read = linearity.read_weights(folder / linearity.WEIGHTS_FILE, nets)
        response, cpu = simulate(folder)
        missing = [net for net in switched if net not in response]
        if missing:
            raise BenchError(f"no response for {missing[0]}")
    except (BenchError, OSError) as error:
        print(f"weights_check: {error}", file=sys.stderr)
        return 1
    # the response carries the reset's impedance: scale it to the read sum
    scale = sum(read[net] for net in switched) / sum(response[net] for net in switched)
    simulated = {net: response[net] * scale for net in switched}
    simulated["maind"] = read["maind"]
    print(f"cpu_s = {cpu:.1f}")
    print(f"{'group':8s} {'read, fF':>12s} {'response, fF':>14s} {'difference':>12s}")
    for net in switched:
        print(f"{net:8s} {read[net] * 1e15:12.5f} {simulated[net] * 1e15:14.5f} "
              f"{simulated[net] / read[net] - 1:12.2e}")
    for name, weights in (("read", read), ("response", simulated)):
        dnl, inl, missing_codes = linearity.linearity(linearity.transitions(weights, nets))
        print(f"{name}: dnl_lsb = {np.abs(dnl).max():.5f} inl_lsb = {np.abs(inl).max():.5f} "
              f"missing_codes = {missing_codes}")
    both = [linearity.linearity(linearity.transitions(weights, nets)) for weights in (read, simulated)]
    print(f"greatest DNL difference = {np.abs(both[0][0] - both[1][0]).max():.5f} LSB")
    print(f"greatest INL difference = {np.abs(both[0][1] - both[1][1]).max():.5f} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
