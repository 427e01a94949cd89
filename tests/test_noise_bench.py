# ---------------------------------------------------------------------------
# test_noise_bench.py    probit fit, noise figures and trnoise density
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402

SCRIPT = ROOT / "benches" / "noise.py"

# noise.txt of `signoff sim signoff/sar_core.toml noise --corner tt_1v80_27c`
# on the extracted comparator, copied unchanged from the run's folder
RECORDED = ROOT / "tests" / "cases" / "noise_tt_1v80_27c.txt"

HEADER = {
    "vdd": "1.8", "vlatch": "1.0318", "t_int_ns": "0.3", "density_nv": "9.88",
    "noise_op_mv": "0.403", "attenuation": "0.85", "flip_mv": "0.12",
    "trnoise_na_mv": "0.9", "trnoise_nt_ps": "60", "period_ns": "2.6", "probit": "1",
}


def expected_counts(levels, trials, center, sigma):
    """Decisions whose share of highs at each level is the probit's own."""
    decisions = []
    for level, count in zip(levels, trials):
        high = round(count * noise.normal_cdf((level - center) / sigma))
        decisions += [(level, 1)] * high + [(level, 0)] * (count - high)
    return decisions


def write_output(folder, header=None, decisions=None, extra=""):
    values = dict(HEADER, **(header or {}))
    if decisions is None:
        decisions = expected_counts([-0.8, -0.4, 0.0, 0.4, 0.8], [80] * 5, 0.0, 0.4)
    lines = [f"{name} = {value}" for name, value in values.items()]
    lines += [f"decision = {level:g} {state}" for level, state in decisions]
    path = folder / "noise.txt"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def printed(output, name):
    match = re.search(rf"^{name} = (\S+)$", output, re.MULTILINE)
    assert match, output
    return float(match.group(1))


# ------------------------------------------------------------ probit fit ---

def test_fit_recovers_sigma_and_center_of_exact_shares():
    levels = [-0.93, -0.41, 0.02, 0.37, 1.15]
    trials = [60, 95, 130, 70, 45]
    center, sigma = noise.fit_probit(expected_counts(levels, trials, 0.137, 0.372))
    assert sigma == pytest.approx(0.372, rel=0.02)
    assert center == pytest.approx(0.137, abs=0.01)


def test_fit_recovers_sigma_of_random_decisions():
    generator = np.random.default_rng(20261225)
    sigma, center = 0.58, -0.21
    levels = generator.choice([-1.5, -0.7, -0.2, 0.3, 1.1], size=4000)
    states = generator.standard_normal(4000) * sigma < levels - center
    decisions = list(zip(levels.tolist(), states.astype(int).tolist()))
    fitted_center, fitted_sigma = noise.fit_probit(decisions)
    assert fitted_sigma == pytest.approx(sigma, rel=0.06)
    assert fitted_center == pytest.approx(center, abs=0.05)


@pytest.mark.parametrize("state, word", [(0, "low"), (1, "high")])
def test_fit_fails_when_every_decision_is_the_same(state, word):
    decisions = [(level, state) for level in (-0.8, -0.4, 0.0, 0.4, 0.8) for _ in range(80)]
    with pytest.raises(noise.BenchError, match=f"all 400 decisions are {word}"):
        noise.fit_probit(decisions)


def test_fit_fails_on_separated_decisions():
    decisions = [(level, int(level > 0)) for level in (-0.8, -0.4, 0.4, 0.8) for _ in range(100)]
    with pytest.raises(noise.BenchError, match="no finite sigma"):
        noise.fit_probit(decisions)


# ----------------------------------------------------------- post script ---

def test_post_prints_both_figures(tmp_path):
    write_output(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout, "noise_mv") == pytest.approx(0.4, rel=0.03)
    assert printed(result.stdout, "noise_lsb") == pytest.approx(0.403 / (1800 / 256 * 0.85), rel=1e-5)


def test_noise_just_past_the_limit_is_not_rounded_down(tmp_path):
    lsb_mv = 1000 * 1.62 / 256
    write_output(tmp_path, {"vdd": "1.62", "attenuation": "0.872",
                            "noise_op_mv": f"{0.2501 * lsb_mv * 0.872:.9g}"})
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout, "noise_lsb") == pytest.approx(0.2501, abs=1e-6)
    assert printed(result.stdout, "noise_lsb") > 0.25


def test_missing_output_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no deck output" in result.stderr


@pytest.mark.parametrize("extra, message", [
    ("decision = 0.4\n", "must be a level in mV and 0 or 1"),
    ("decision = 0.4 0.7\n", "must be a level in mV and 0 or 1"),
    ("Error: measure  end  when(WHEN) : out of interval\n", "unreadable line"),
    ("noise_mv = 0.3\n", "not a figure of the bench"),
    ("t_int_ns = 0.4\n", "t_int_ns is written twice"),
])
def test_garbled_line_fails(tmp_path, extra, message):
    write_output(tmp_path, extra=extra)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.parametrize("header, message", [
    ({"t_int_ns": ""}, "t_int_ns is not a number"),
    ({"noise_op_mv": "nan"}, "noise_op_mv is nan"),
    ({"attenuation": "$&gain"}, "attenuation is not a number"),
    ({"flip_mv": "29.9963"}, "flip point lies outside"),
    ({"attenuation": "1.2"}, "exceeds 1"),
])
def test_failed_measure_fails(tmp_path, header, message):
    write_output(tmp_path, header)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_value_fails(tmp_path):
    path = write_output(tmp_path)
    path.write_text(path.read_text().replace("density_nv = 9.88\n", ""))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no value density_nv" in result.stderr


def test_output_that_brackets_nothing_fails(tmp_path):
    write_output(tmp_path, decisions=[(level, 1) for level in (-0.8, -0.4, 0.0, 0.4, 0.8) for _ in range(80)])
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "bracket no flip point" in result.stderr


def test_corner_without_cross_check_prints_noise_lsb_only(tmp_path):
    write_output(tmp_path, {"probit": "0"}, decisions=[])
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout, "noise_lsb") == pytest.approx(0.403 / (1800 / 256 * 0.85), rel=1e-5)
    assert "noise_mv" not in result.stdout


def test_decisions_without_cross_check_fail(tmp_path):
    write_output(tmp_path, {"probit": "0"})
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "400 decisions where the deck ran no trnoise" in result.stderr


def test_cross_check_without_decisions_fails(tmp_path):
    write_output(tmp_path, decisions=[])
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "0 decisions, fewer than 400" in result.stderr


@pytest.mark.parametrize("value, message", [
    ("2", "probit must be 0 or 1"), ("", "probit is not a number")])
def test_garbled_probit_fails(tmp_path, value, message):
    write_output(tmp_path, {"probit": value})
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr


def test_too_few_decisions_fail(tmp_path):
    write_output(tmp_path, decisions=expected_counts([-0.8, 0.0, 0.8], [100] * 3, 0.0, 0.4))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "fewer than 400" in result.stderr


# ---------------------------------------------------------- recorded run ---

def test_recorded_run_agrees_with_the_frozen_bias_figure(tmp_path):
    # the recorded run predates the probit line, which the deck now writes
    # at tt_1v80_27c, the corner of that run
    copy = tmp_path / "noise.txt"
    copy.write_text(RECORDED.read_text() + "probit = 1\n")
    values, decisions = noise.read(copy)
    figures = noise.figures(values, decisions)
    assert figures["noise_mv"] == pytest.approx(values["noise_op_mv"], rel=0.3)


# ------------------------------------------------------ trnoise density ---

# A trnoise source of rms NA and step NT through an RC low pass of time
# constant TAU: a one-sided density of 2 NA^2 NT gives an output rms of
# NA sqrt(NT / (2 TAU)). The linear interpolation between the points lowers
# it by 0.5 % at TAU = 50 NT.
DENSITY_DECK = """trnoise density through an RC low pass
Vnoise noise 0 trnoise(1 1n 0 0)
Rfilter noise filtered 50k
Cfilter filtered 0 1p
.control
set rndseed=11
tran 1n 200u 0 1n
meas tran rms_out rms v(filtered) from=5u to=200u
.endc
.end
"""


def test_trnoise_density_is_two_na_squared_nt(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    path = tmp_path / "density.sp"
    path.write_text(DENSITY_DECK)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    match = re.search(r"^rms_out\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    assert match, result.stdout + result.stderr
    expected = 1.0 * math.sqrt(1e-9 / (2 * 50e-9))
    assert float(match.group(1)) == pytest.approx(expected, rel=0.05)
