# ---------------------------------------------------------------------------
# track.py    excursion of top and sampled error of the acquisition
# ---------------------------------------------------------------------------

import sys

import bench_output
from bench_output import BenchError, positive, read_values

CASES = 8
CODES = 256
MIDSCALE_UNITS = 127      # the step from code 0's last word to midscale


def required():
    """Run 2k - 1 of the deck tracks case k for 10 us, run 2k for 100 us."""
    names = ["vdd", "attenuation", "midscale_step"]
    for run in range(1, 2 * CASES + 1):
        names += [f"{kind}_{run}" for kind in ("top", "max", "min")]
    return names


def read(path):
    values = read_values(path, required())
    positive(values, "vdd", "attenuation")
    if values["attenuation"] > 1:
        raise BenchError(f"attenuation {values['attenuation']} exceeds 1")
    return values


def figures(values):
    """overshoot_v and undershoot_v over every run, zero inside the rails;
    track_error_lsb, the greatest difference between 10 us and 100 us of
    tracking, in LSB at top."""
    vdd = values["vdd"]
    lsb_top = vdd / CODES * values["attenuation"]
    runs = range(1, 2 * CASES + 1)
    highest = max(values[f"max_{run}"] for run in runs)
    lowest = min(values[f"min_{run}"] for run in runs)
    errors = [abs(values[f"top_{2 * case - 1}"] - values[f"top_{2 * case}"]) / lsb_top
              for case in range(1, CASES + 1)]
    worst = max(range(CASES), key=lambda index: errors[index])
    expected_step = values["attenuation"] * vdd * MIDSCALE_UNITS / CODES
    return {
        "overshoot_v": max(0.0, highest - vdd),
        "undershoot_v": max(0.0, -lowest),
        "track_error_lsb": errors[worst],
        "track_error_case": worst + 1,
        "top_highest_v": highest,
        "top_lowest_v": lowest,
        "midscale_step_ratio": values["midscale_step"] / expected_step,
    }


def main():
    return bench_output.main("track", read, figures)


if __name__ == "__main__":
    sys.exit(main())
