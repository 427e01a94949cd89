# ---------------------------------------------------------------------------
# fft_model.py    behavioural short form of the FFT bench: enob_model
# ---------------------------------------------------------------------------
# The sine of benches/fft.sp (64 points, 29 cycles, -0.5 dBFS) through the
# behavioural split-switching loop, with the group weights read from the
# extracted core of the run (as benches/linearity.py reads them) and the
# comparator's measured noise and offset added at each decision. It prints
# enob_model only: a loop that knows weights and noise alone can pass
# where the transistor-level core fails, so it never stands in for
# fft.enob. It writes the ENOB of each effect alone, and the attenuation,
# to fft_model_effects.txt in the run's folder.

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import fft  # noqa: E402
import linearity  # noqa: E402
import sar_model  # noqa: E402
from bench_output import BenchError, signoff_files  # noqa: E402

AMPLITUDE_DBFS = -0.5
SEED = 1
EFFECTS_FILE = "fft_model_effects.txt"
# The comparator's figures by corner: noise_lsb of the noise bench (CI of
# commit ee3934a), in LSB as it appears at top, and the mean offset of 500
# samples of make mc (doc/core_study/mc.md), in mV at top.
COMPARATOR = {
    "tt_1v80_27c": {"noise_lsb": 0.041, "offset_mv": -0.036},
    "ss_1v62_m40c": {"noise_lsb": 0.031, "offset_mv": -0.111},
    "ss_1v62_125c": {"noise_lsb": 0.053, "offset_mv": -0.059},
    "ff_1v98_125c": {"noise_lsb": 0.055, "offset_mv": 0.046},
}


def sine(points=fft.POINTS, cycles=fft.CYCLES, amplitude_dbfs=AMPLITUDE_DBFS):
    """The record's inputs as fractions of VREF."""
    index = np.arange(points)
    return 0.5 + 0.5 * 10 ** (amplitude_dbfs / 20) * np.sin(2 * np.pi * cycles * index / points)


def attenuation(weights, pieces):
    """Ca / (Ca + Cp) of top: the groups' capacitance to top over all of
    top's."""
    total = sum(value for first, second, value in pieces
                if (linearity.group_of(first, []) == "top") != (linearity.group_of(second, []) == "top"))
    return sum(weights.values()) / total


def effects(groups, nets, noise, offset):
    """ENOB of the ideal array, of the weights alone, and of the weights
    with the comparator's noise and offset."""
    vin = sine()
    ideal = np.array([count for count in sar_model.read_weights()[1]], dtype=float)
    result = {}
    for name, weights, sigma, shift in (("ideal", ideal, 0.0, 0.0), ("weights", groups, 0.0, 0.0),
                                        ("model", groups, noise, offset)):
        result[f"enob_{name}"] = fft.figures(sar_model.convert(vin, weights, nets, sigma, shift, SEED), fft.POINTS,
                                             fft.CYCLES)["enob"]
    return result


def corner_figures(corner):
    if corner not in COMPARATOR:
        raise BenchError(f"no comparator figures for corner {corner}")
    return COMPARATOR[corner]


def main(argv=None):
    parser = argparse.ArgumentParser(description="behavioural ENOB of the core's sine record")
    parser.parse_args(argv)
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        header, netlist = signoff_files()
        comparator = corner_figures(os.environ.get("SIGNOFF_CORNER", ""))
        nets, _ = sar_model.read_weights()
        pieces = linearity.core_capacitors(folder, header, netlist, "fft_model")
        weights = dict.fromkeys(nets, 0.0)
        for first, second, value in pieces:
            linearity.add(weights, nets, first, second, value)
        groups = np.array([weights[net] for net in nets])
        if not np.all(groups > 0):
            raise BenchError("a group has no capacitance to top")
        gain = attenuation(weights, pieces)
        noise = comparator["noise_lsb"] / 256
        offset = comparator["offset_mv"] * 1e-3 / gain / linearity.limit("vdd")
        result = effects(groups, nets, noise, offset)
        result["attenuation"] = gain
        (folder / EFFECTS_FILE).write_text("".join(f"{name} = {value:.6g}\n" for name, value in result.items()))
    except (BenchError, sar_model.ModelError, OSError) as error:
        print(f"fft_model: {error}", file=sys.stderr)
        return 1
    print(f"enob_model = {result['enob_model']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
