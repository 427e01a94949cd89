# ---------------------------------------------------------------------------
# plots.py    PNG plots of the FFT and energy runs
# ---------------------------------------------------------------------------
# usage: python3 doc/core_study/plots.py fft RUN_FOLDER RUN_NAME OUT.png
#        python3 doc/core_study/plots.py energy RUN_FOLDER RUN_NAME OUT.png
# RUN_FOLDER is one corner's run folder of make fft (with fft_codes.txt and
# fft_figures.txt) or of make energy (with energy_codes.txt). Each plot
# names RUN_NAME, the run that made its data.

import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import energy_table  # noqa: E402
import fft  # noqa: E402
from bench_output import BenchError, read_values  # noqa: E402


def name_run(figure, run):
    """The run that made the data, at the foot of the figure."""
    lines = textwrap.wrap(run, 120)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6, color="gray", va="bottom")
    figure.tight_layout(rect=(0, 0.025 * (len(lines) + 1), 1, 1))


def spectrum_plot(folder, run, out):
    printed = read_values(folder / fft.FIGURES_FILE, ["enob", "sndr_db", "sfdr_db", "signal_dbfs", "spur_bin",
                                                        "points", "cycles", "restart_changes"])
    points, cycles = int(printed["points"]), int(printed["cycles"])
    codes = fft.read_codes(folder / fft.CODES_FILE, points)
    power = fft.spectrum(codes, points, cycles)
    full_scale = (fft.CODES / 2) ** 2 / 2
    level = 10 * np.log10(np.maximum(power, 1e-12) / full_scale)
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    bins = np.arange(power.size)
    axes.vlines(bins[1:], -120, level[1:], color="tab:blue", linewidth=1.5)
    axes.plot(bins[1:], level[1:], "o", color="tab:blue", markersize=3)
    axes.set_ylim(-100, 5)
    axes.set_xlim(0, power.size - 0.5)
    axes.set_xlabel(f"bin ({points} points, signal in bin {cycles})")
    axes.set_ylabel("power, dBFS")
    axes.set_title(f"{folder.name}: ENOB {printed['enob']:.2f} bit, SNDR {printed['sndr_db']:.1f} dB, "
                   f"SFDR {printed['sfdr_db']:.1f} dB", fontsize=9)
    name_run(figure, run)
    figure.savefig(out)


def energy_plot(folder, run, out):
    codes, solved = energy_table.read_codes(folder / "energy_codes.txt")
    every = np.arange(256)
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for index, (mode, colour) in enumerate((("split", "tab:blue"), ("conventional", "tab:red"))):
        axes.plot(every, [solved[code][index] for code in every], color=colour, linewidth=0.8,
                  label=f"{mode}, charge solve")
        run_codes = sorted(code for code, name in codes if name == mode)
        axes.plot(run_codes, [codes[code, mode][0] for code in run_codes], "o", color=colour, markersize=4,
                  label=f"{mode}, transistor level")
    axes.set_xlabel("code (converted after itself)")
    axes.set_ylabel("energy from VREF per conversion, pJ")
    axes.set_title(f"{folder.name}: whole cycle, acquisition included", fontsize=9)
    axes.legend(fontsize=7)
    name_run(figure, run)
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plots of the FFT and energy runs")
    parser.add_argument("kind", choices=["fft", "energy"])
    parser.add_argument("folder", type=Path)
    parser.add_argument("run")
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args(argv)
    try:
        plot = spectrum_plot if arguments.kind == "fft" else energy_plot
        plot(arguments.folder, arguments.run, arguments.out)
    except BenchError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
