# ---------------------------------------------------------------------------
# search_compare.py    two offset decks on the same comparator samples
# ---------------------------------------------------------------------------
# usage: python3 doc/core_study/search_compare.py BEFORE AFTER OUT RUN...
# Each RUN is a folder that the comparator bench left (run.sp, cells.spice).
# Both decks run there under signoff's start-up lines on the run's header
# (its run.sp up to the cells), so each draws the same mismatch sample.

import argparse
import concurrent.futures
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from bench_output import BenchError  # noqa: E402

STARTUP = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
           "set ngbehavior=hsa"]
CELLS = ".include cells.spice"
FIGURE = re.compile(r"^(offset_mv|memory_mv|trials_high|trials_low) = (\S+)$", re.M)
TRIAL = re.compile(r"^decided\s*=", re.M)
# what ngspice prints once it has read ngbehavior=hsa
STARTED = "Compatibility modes selected: hs a"


def header(run):
    """The lines of RUN's run.sp up to and with its cells."""
    text = (Path(run) / "run.sp").read_text()
    if CELLS not in text:
        raise BenchError(f"{run}/run.sp does not include its cells")
    return text[:text.index(CELLS) + len(CELLS)] + "\n"


def simulate(deck, run, folder):
    """Figures of DECK on the sample of RUN, run in FOLDER: offset and
    memory (None where it printed none), trials, and CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    title, body = Path(deck).read_text().split("\n", 1)
    first, rest = header(run).split("\n", 1)
    (folder / "run.sp").write_text(f"{title}\n{rest}{body}")
    cells = folder / "cells.spice"
    if not cells.exists():
        cells.symlink_to((Path(run) / "cells.spice").resolve())
    init = folder / "startup"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("\n".join(STARTUP) + "\n")
    # the child's own usage, which RUSAGE_CHILDREN cannot give with runs in
    # several threads
    with open(folder / "run.log", "w") as log:
        child = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                 stdin=subprocess.DEVNULL,
                                 env=dict(os.environ, SPICE_USERINIT_DIR=str(init.resolve()), OMP_NUM_THREADS="1"))
        _, status, usage = os.wait4(child.pid, 0)
    if os.waitstatus_to_exitcode(status):
        raise BenchError(f"ngspice exited with {os.waitstatus_to_exitcode(status)} in {folder}")
    text = (folder / "run.log").read_text()
    if STARTED not in text:
        raise BenchError(f"ngspice in {folder} did not read the start-up lines")
    found = dict(FIGURE.findall(text))
    return {
        "offset": float(found["offset_mv"]) if "offset_mv" in found else None,
        "memory": float(found["memory_mv"]) if "memory_mv" in found else None,
        "trials": len(TRIAL.findall(text)),
        "cpu": usage.ru_utime + usage.ru_stime,
    }


def corner(run):
    return Path(run).name.rsplit("_sample_", 1)[0]


def spread(values):
    """mean / sigma / |mean| + 3 sigma of the offsets, in mV."""
    found = [value for value in values if value is not None]
    if len(found) < 2:
        return f"{len(values) - len(found)} of {len(values)} without"
    mean, sigma = statistics.mean(found), statistics.stdev(found)
    text = f"{mean:.3f} / {sigma:.3f} / {abs(mean) + 3 * sigma:.3f}"
    return text + (f" ({len(values) - len(found)} without)" if len(found) < len(values) else "")


def table(runs, before, after):
    """A row a corner: the offset row's figure before and after, the
    largest change of one sample's offset, the greatest memory, the
    trials a run and the CPU seconds a run."""
    lines = ["| corner | runs | before: mean / sigma / abs(mean) + 3 sigma, mV | after | largest offset "
             "change, mV | greatest memory before / after, mV | trials a run before / after | "
             "CPU-s a run before / after |", "|---|---|---|---|---|---|---|---|"]
    for name in sorted({corner(run) for run in runs}):
        chosen = [index for index, run in enumerate(runs) if corner(run) == name]
        old = [before[index] for index in chosen]
        new = [after[index] for index in chosen]
        changes = [abs(a["offset"] - b["offset"]) for a, b in zip(old, new)
                   if a["offset"] is not None and b["offset"] is not None]
        memory = []
        for rows in (old, new):
            found = [row["memory"] for row in rows if row["memory"] is not None]
            memory.append(f"{max(found):.4f}" if found else "-")
        trials = [row["trials"] for row in new]
        cells = [name, str(len(chosen)), spread([row["offset"] for row in old]),
                 spread([row["offset"] for row in new]), f"{max(changes):.4f}" if changes else "-",
                 " / ".join(memory),
                 f"{statistics.mean(row['trials'] for row in old):.2f} / {statistics.mean(trials):.2f} "
                 f"({min(trials)} to {max(trials)})",
                 f"{statistics.mean(row['cpu'] for row in old):.2f} / "
                 f"{statistics.mean(row['cpu'] for row in new):.2f}"]
        lines.append("| " + " | ".join(cells) + " |")
    total = [sum(row["cpu"] for row in rows) for rows in (before, after)]
    lines.append(f"\nCPU seconds in all: {total[0]:.0f} before, {total[1]:.0f} after.")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="two offset decks on the same comparator samples")
    parser.add_argument("before", type=Path)
    parser.add_argument("after", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("runs", type=Path, nargs="+")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args()
    try:
        results = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            for kind, deck in (("before", arguments.before), ("after", arguments.after)):
                folders = [arguments.out / kind / f"{index:03d}_{run.name}"
                           for index, run in enumerate(arguments.runs)]
                results[kind] = list(pool.map(lambda pair: simulate(deck, *pair),
                                              zip(arguments.runs, folders)))
        print(table([str(run) for run in arguments.runs], results["before"], results["after"]))
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"search_compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
