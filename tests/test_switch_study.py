# ---------------------------------------------------------------------------
# test_switch_study.py    measurements of the switch study
# ---------------------------------------------------------------------------

import math
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc" / "switch_study"))
import study  # noqa: E402


def test_figures_read_names_and_values():
    text = "junk\ntrack_q_0 = -0.09\ntrack_b64_0 = 9.6e-01\n"
    assert study.figures(text, ["track_q_0", "track_b64_0"], "run") == \
        {"track_q_0": -0.09, "track_b64_0": 0.96}


@pytest.mark.parametrize("text, message", [
    ("track_q_1 = 1\n", "no figure track_q_0"),
    ("track_q_0 = \n", "no figure track_q_0"),
    ("track_q_0 = abc\n", "figure track_q_0 is abc"),
    ("track_q_0 = nan\n", "figure track_q_0 is nan"),
])
def test_missing_or_garbled_figure_fails(text, message):
    with pytest.raises(study.StudyError, match=message):
        study.figures(text, ["track_q_0"], "run")


def test_table_reads_rows(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text(" 0.0 1.0\n 1e-6 0.5\n")
    assert study.table(path) == [[0.0, 1.0], [1e-6, 0.5]]


@pytest.mark.parametrize("body", ["", "0.0 x\n"])
def test_empty_or_garbled_table_fails(tmp_path, body):
    path = tmp_path / "wave.dat"
    path.write_text(body)
    with pytest.raises(study.StudyError):
        study.table(path)


def exponential(tau, start, final, end, step=1e-8):
    return [(k * step, final + (start - final) * math.exp(-k * step / tau))
            for k in range(int(end / step) + 1)]


# By hand: a 1 V step with a 1.5 us time constant is 0.5 mV off after
# 1.5 us x ln(1 V / 0.5 mV) = 11.40 us.
def test_settling_time_of_an_exponential():
    rows = exponential(1.5e-6, 1.0, 0.0, 60e-6)
    assert study.settling_time(rows, 0.0, 59e-6, 0.5e-3) == pytest.approx(11.40e-6, rel=2e-3)


# The same 1.5 us stand-in is still 3.6 % of its step off at 5 us, so a
# reference taken at 5 us would hide it; the 50 us reference does not.
def test_slow_stand_in_misses_five_microseconds():
    rows = exponential(1.5e-6, 0.81, 0.0, 60e-6)
    lsb = 1.62 / 256
    assert study.settling_time(rows, 0.0, 50e-6, lsb / 2) > 5e-6


@pytest.mark.parametrize("order", ["early", "late"])
def test_settling_time_takes_the_last_excursion(order):
    rows = [(k * 1e-6, 0.0) for k in range(11)]
    spikes = {"early": (2, 6), "late": (6, 2)}[order]
    rows[spikes[0]] = (rows[spikes[0]][0], 0.01)
    rows[spikes[1]] = (rows[spikes[1]][0], -0.02)
    assert study.settling_time(rows, 0.0, 10e-6, 0.005) == pytest.approx(6e-6)


def test_settling_time_without_a_reference_fails():
    with pytest.raises(study.StudyError):
        study.settling_time([(1e-6, 0.0)], 0.0, 0.5e-6, 0.01)


# By hand: the VREF device charges a 64-unit group by VREF. The 2 um unit at
# cap low is 1.78 fF/um2 x (2.055 um)^2 = 7.517 fF, so 64 x 7.517 fF x 1.98 V
# = 0.9525 pC at ff_1v98_125c, plus the few percent the switch's own
# junctions and gates add.
def test_charge_moved_by_the_vref_device_against_hand(tmp_path, monkeypatch):
    if not study.LIBRARY.is_file():
        pytest.fail(f"no model library {study.LIBRARY}")
    monkeypatch.setattr(study, "RUN", tmp_path)
    found = study.study_overlap("ff_1v98_125c")
    assert study.CORNERS["ff_1v98_125c"][3] == pytest.approx(7.517, rel=1e-3)
    assert found["overlap_move"] == pytest.approx(64 * 7.517e-15 * 1.98, rel=0.06)
    assert found["overlap_rise"] < 1e-3 * found["overlap_move"]
