# ---------------------------------------------------------------------------
# test_settle_bench.py    settling time from stand-in waveforms
# ---------------------------------------------------------------------------

import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import settle  # noqa: E402

VCM = 0.9
LSB = 7e-3                # at top
MSB_EDGE, DOWN_EDGE, HOLD = 5.02e-6, 55.02e-6, 50e-6
LIMIT_US = 5.0


def waveform(msb_tau, down_tau, step=1e-8):
    """top after an MSB step of 128 LSB up and a down step of 64 LSB, each
    an exponential of its own time constant."""
    time = np.arange(0, 106e-6, step)
    top = np.full_like(time, VCM)
    msb_final = VCM + 128 * LSB
    rising = time >= MSB_EDGE
    top[rising] = VCM + 128 * LSB * (1 - np.exp(-(time[rising] - MSB_EDGE) / msb_tau))
    falling = time >= DOWN_EDGE
    top[falling] = msb_final - 64 * LSB * (1 - np.exp(-(time[falling] - DOWN_EDGE) / down_tau))
    return time, top


def edges():
    return {"msb_edge": MSB_EDGE, "down_edge": DOWN_EDGE, "hold": HOLD, "vcm": VCM}


def write(folder, time, top, edge_text=None):
    np.savetxt(folder / "settle.txt", np.column_stack([time, top]))
    if edge_text is None:
        edge_text = "".join(f"{name} = {value}\n" for name, value in edges().items())
    (folder / "settle_edges.txt").write_text(edge_text)


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "settle.py")],
                          env={"SIGNOFF_DIR": str(folder), "PATH": ""},
                          capture_output=True, text=True)


# A time constant of 1.5 us leaves 128 exp(-5 / 1.5) = 4.6 LSB at 5 us and
# reaches 0.5 LSB after 1.5 ln(256) = 8.32 us, so it must miss the 5 us row.
def test_slow_dac_fails_the_row():
    result = settle.figures(edges(), *waveform(1.5e-6, 10e-9))
    assert result["msb_us"] == pytest.approx(1.5 * math.log(256), abs=0.02)
    assert result["time_us"] > LIMIT_US


# 5 us is reached at 0.5 LSB with a time constant of 5 / ln(256) = 0.9017 us
@pytest.mark.parametrize("tau, meets", [(0.895e-6, True), (0.91e-6, False)])
def test_just_inside_and_past_the_limit(tau, meets):
    result = settle.figures(edges(), *waveform(tau, 10e-9))
    assert (result["time_us"] <= LIMIT_US) == meets


@pytest.mark.parametrize("msb_tau, down_tau, worst", [(1e-6, 10e-9, "msb"), (10e-9, 1e-6, "down")])
def test_worst_step_is_taken_in_either_order(msb_tau, down_tau, worst):
    result = settle.figures(edges(), *waveform(msb_tau, down_tau))
    other = "down" if worst == "msb" else "msb"
    assert result["time_us"] == result[f"{worst}_us"] > result[f"{other}_us"]


def test_down_step_settles_against_its_own_lsb_band():
    # 64 LSB settle to 0.5 LSB in tau ln(128)
    result = settle.figures(edges(), *waveform(10e-9, 0.5e-6))
    assert result["down_us"] == pytest.approx(0.5 * math.log(128), abs=0.02)
    assert result["lsb_top_mv"] == pytest.approx(LSB * 1e3, rel=1e-3)


def test_post_prints_the_figures(tmp_path):
    write(tmp_path, *waveform(0.1e-6, 0.1e-6))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "time_us = " in result.stdout and "msb_us = " in result.stdout


def test_missing_waveform_fails(tmp_path):
    (tmp_path / "settle_edges.txt").write_text("msb_edge = 5e-6\n")
    result = run_post(tmp_path)
    assert result.returncode != 0


def test_garbled_edge_line_fails(tmp_path):
    write(tmp_path, *waveform(0.1e-6, 0.1e-6), edge_text="msb_edge = 5.02e-6\nhold 50e-6\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and "unparsed line" in result.stderr


def test_missing_edge_value_fails(tmp_path):
    write(tmp_path, *waveform(0.1e-6, 0.1e-6), edge_text="msb_edge = 5.02e-6\nhold = 50e-6\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and "no value" in result.stderr


def test_waveform_that_ends_early_fails():
    time, top = waveform(0.1e-6, 0.1e-6)
    keep = time < 100e-6
    with pytest.raises(settle.BenchError, match="before the hold ends"):
        settle.figures(edges(), time[keep], top[keep])


def test_dac_that_does_not_move_fails():
    time = np.arange(0, 106e-6, 1e-8)
    with pytest.raises(settle.BenchError, match="did not move"):
        settle.figures(edges(), time, np.full_like(time, VCM))


# a NaN in v(top) once compared as inside every band, so a slow DAC passed
def test_waveform_with_a_nan_fails(tmp_path):
    time, top = waveform(1.5e-6, 10e-9)
    top[(time > MSB_EDGE) & (time < 20e-6)] = np.nan
    write(tmp_path, time, top)
    result = run_post(tmp_path)
    assert result.returncode != 0 and "not a number" in result.stderr


def test_edge_that_is_nan_fails(tmp_path):
    write(tmp_path, *waveform(0.1e-6, 0.1e-6),
          edge_text="msb_edge = nan\ndown_edge = 55.02e-6\nhold = 50e-6\nvcm = 0.9\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and "msb_edge is nan" in result.stderr


def test_hold_end_without_points_fails():
    time, top = waveform(0.1e-6, 0.1e-6)
    end = MSB_EDGE + HOLD
    keep = (time < end - 0.6e-6) | (time > end + 0.1e-6)
    with pytest.raises(settle.BenchError, match="no point of the waveform"):
        settle.figures(edges(), time[keep], top[keep])
