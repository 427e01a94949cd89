# ---------------------------------------------------------------------------
# test_linearity_bench.py    DNL and INL from group weights
# ---------------------------------------------------------------------------

import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sizing"))
import linearity  # noqa: E402
import sar_model  # noqa: E402
from bench_output import BenchError  # noqa: E402

NETS, COUNTS = sar_model.read_weights()
IDEAL = dict(zip(NETS, map(float, COUNTS)))


def figures(**changed):
    weights = dict(IDEAL, **changed)
    return linearity.figures(weights, NETS, 0.5, 0.75)


def levels_from_errors(errors):
    """Transition levels in LSB of the end-point line, code 1 at zero, with
    ERRORS (one per transition, zero at both ends) added."""
    return np.arange(linearity.CODES - 1) + np.asarray(errors, dtype=float)


# ------------------------------------------------------------ hand cases ---

def test_ideal_array_has_no_dnl_or_inl():
    result = figures()
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-12)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-12)
    assert result["missing_codes"] == 0
    assert result["pass"] == 1


def test_sub6_one_unit_short_loses_code_127():
    # SUB[6] of 63 units leaves 255. The MSB test holds SUB and SUBD high,
    # 127 units, and code 127 holds SUB[5:0], SUBD and MAIN[5:0], also
    # 127 units, so transitions 127 and 128 coincide at 127/255 and code
    # 127 has no width. Transitions 1 and 255 lie at 1/255 and 254/255, so
    # the end-point LSB is 253/(255 * 254) and transition 128 sits at
    # 126 * 254 / 253 - 127 LSB from the line.
    result = figures(sub6=63.0)
    assert result["missing_codes"] == 1
    assert result["dnl_code"] == 127
    assert result["dnl_signed_lsb"] == pytest.approx(-1.0, abs=0.01)
    dnl, inl, _ = linearity.linearity(linearity.transitions(dict(IDEAL, sub6=63.0), NETS))
    assert inl[127] == pytest.approx(126 * 254 / 253 - 127, abs=0.01)
    assert result["pass"] == 0


def test_main6_error_gives_its_dnl_at_the_major_carry():
    # main6 of 64.2 units widens code 127 by 0.2/256.2 of VREF; transitions
    # 1 and 255 move by the same share, so the DNL is close to 0.2 LSB
    result = figures(main6=64.2)
    assert result["dnl_code"] in (127, 128)
    assert abs(result["dnl_signed_lsb"]) == pytest.approx(0.2, abs=0.01)


def test_closed_form_and_ramp_agree_within_a_64th():
    rng = np.random.default_rng(5)
    for _ in range(5):
        weights = {net: count * (1 + 0.003 * rng.standard_normal()) for net, count in IDEAL.items()}
        closed = linearity.transitions(weights, NETS)
        ramp, _ = linearity.ramp_transitions(weights, NETS)
        assert np.abs(ramp - closed).max() * linearity.CODES <= 1 / 64


# ---------------------------------------------------------------- limits ---

@pytest.mark.parametrize("size, verdict", [(0.501, 0), (0.499, 1)])
def test_dnl_just_past_and_inside_the_limit(size, verdict):
    errors = np.zeros(linearity.CODES - 1)
    errors[100:-1] = size
    result = linearity.judge(levels_from_errors(errors), 0.5, 0.75)
    assert result["dnl_lsb"] == pytest.approx(size, abs=1e-9)
    assert result["inl_lsb"] < 0.75
    assert result["pass"] == verdict


@pytest.mark.parametrize("size, verdict", [(0.751, 0), (0.749, 1)])
def test_inl_just_past_and_inside_the_limit(size, verdict):
    steps = np.arange(linearity.CODES - 1)
    errors = size * np.sin(math.pi * steps / steps[-1])
    result = linearity.judge(levels_from_errors(errors), 0.5, 0.75)
    assert result["inl_lsb"] == pytest.approx(size, abs=1e-4)
    assert result["dnl_lsb"] < 0.5
    assert result["pass"] == verdict


# ----------------------------------------------------------- worst of ---

@pytest.mark.parametrize("lower, upper, code", [(0.3, 0.2, 60), (0.2, 0.3, 200)])
def test_worst_dnl_code_in_either_half(lower, upper, code):
    errors = np.zeros(linearity.CODES - 1)
    errors[60:-1] += lower
    errors[61:-1] -= lower
    errors[200:-1] += upper
    errors[201:-1] -= upper
    result = linearity.judge(levels_from_errors(errors), 0.5, 0.75)
    assert result["dnl_code"] == code
    assert result["dnl_lsb"] == pytest.approx(max(lower, upper), abs=1e-9)


@pytest.mark.parametrize("lower, upper, code", [(0.4, 0.3, 41), (0.3, 0.4, 211)])
def test_worst_inl_code_in_either_half(lower, upper, code):
    errors = np.zeros(linearity.CODES - 1)
    errors[40] = lower
    errors[210] = -upper
    result = linearity.judge(levels_from_errors(errors), 0.5, 0.75)
    assert result["inl_code"] == code
    assert result["inl_lsb"] == pytest.approx(max(lower, upper), abs=1e-9)


@pytest.mark.parametrize("sub5, main5, code", [(32.3, 32.1, 128), (32.1, 32.3, 127)])
def test_worst_code_of_weights_in_either_order(sub5, main5, code):
    # an extra 0.3 unit on SUB[5] alone gives DNL -0.301 at code 128, and
    # on MAIN[5] alone -0.301 at code 127
    result = figures(sub5=sub5, main5=main5)
    assert result["dnl_code"] == code
    assert result["dnl_signed_lsb"] == pytest.approx(-0.301, abs=0.002)


def test_missing_code_counts_as_dnl_of_minus_one():
    errors = np.zeros(linearity.CODES - 1)
    errors[150:-1] -= 1.0
    result = linearity.judge(levels_from_errors(errors), 0.5, 0.75)
    assert result["missing_codes"] == 1
    assert result["dnl_code"] == 150
    assert result["dnl_signed_lsb"] == -1.0
    assert result["pass"] == 0


def test_levels_that_do_not_rise_fail():
    with pytest.raises(BenchError):
        linearity.judge(np.zeros(linearity.CODES - 1), 0.5, 0.75)
    with pytest.raises(BenchError):
        linearity.judge(np.arange(100.0), 0.5, 0.75)


# ------------------------------------------------------------ weight file ---

def write(path, weights):
    linearity.write_weights(path, weights)
    return path


def run_main(path):
    environment = {"SIGNOFF_DNL_LIMIT_LSB": "0.5", "SIGNOFF_INL_LIMIT_LSB": "0.75"}
    saved = {name: os.environ.get(name) for name in environment}
    os.environ.update(environment)
    try:
        return linearity.main(["--weights", str(path)])
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name)
            else:
                os.environ[name] = value


def test_weight_file_round_trip(tmp_path):
    assert run_main(write(tmp_path / "w.txt", IDEAL)) == 0


def test_missing_weight_file_fails(tmp_path):
    assert run_main(tmp_path / "none.txt") == 1


def test_weight_file_without_a_group_fails(tmp_path):
    path = write(tmp_path / "w.txt", IDEAL)
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if "sub3" not in line))
    assert run_main(path) == 1


@pytest.mark.parametrize("text", ["nan", "1.0e-14x", "-1e-14", "inf"])
def test_garbled_or_nan_weight_fails(tmp_path, text):
    path = write(tmp_path / "w.txt", IDEAL)
    path.write_text(path.read_text().replace("main3 = 8.000000000e+00", f"main3 = {text}"))
    assert f"main3 = {text}" in path.read_text()
    assert run_main(path) == 1


def test_missing_limit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DNL_LIMIT_LSB", raising=False)
    monkeypatch.delenv("SIGNOFF_INL_LIMIT_LSB", raising=False)
    assert linearity.main(["--weights", str(write(tmp_path / "w.txt", IDEAL))]) == 1


# -------------------------------------------------------- netlist reading ---

NETLIST = """* two levels, as the schematic core
.subckt array m6 s6 top VSS
X0 top m6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
X1 top s6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
C0 top VSS 5f
.ends
.subckt sar_core VDD VSS
Xarray bot_main6 bot_sub6 top VSS array
C1 top__label1xt3 bot_main6__label0xt2 0.25f
C2 bot_main6 bot_sub6 1f
Cpar top VSS 3e-15
.ends
"""


def test_capacitors_follow_the_hierarchy_to_the_core_nets():
    cells = linearity.subcircuits(NETLIST)
    found = linearity.capacitors(cells)
    mims = [item for item in found if item[0] == "mim"]
    assert [item[1:4] for item in mims] == [("c.xdut.xarray.x0.c1", "top", "bot_main6"),
                                             ("c.xdut.xarray.x1.c1", "top", "bot_sub6")]
    weights = dict.fromkeys(["main6", "sub6"], 0.0)
    for _, _, first, second, value in found:
        if value is not None:
            linearity.add(weights, ["main6", "sub6"], first, second, value)
    # only the wiring between a bottom-plate net and top counts
    assert weights == {"main6": pytest.approx(0.25e-15), "sub6": 0.0}


def test_netlist_without_the_core_fails():
    with pytest.raises(BenchError):
        linearity.capacitors(linearity.subcircuits(NETLIST.replace("sar_core", "other")))


def test_instance_with_too_few_nets_fails():
    with pytest.raises(BenchError):
        linearity.capacitors(linearity.subcircuits(NETLIST.replace("Xarray bot_main6 bot_sub6 top VSS",
                                                                   "Xarray bot_main6 top VSS")))


# ------------------------------------------------------ the read in ngspice ---

def library():
    path = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        pytest.fail(f"no sky130A combined library under PDK_ROOT ({path})")
    return path


def test_measure_reads_every_unit_from_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {library()} tt\n.param vdd=1.8\n")
    body = [".subckt sar_core top VSS " + " ".join(f"bot_{net}" for net in NETS)]
    for index, net in enumerate(NETS):
        body.append(f"X{index} top bot_{net} sky130_fd_pr__cap_mim_m3_1 w=2 l=2")
    body += ["Cw top bot_main0 0.5f", ".ends"]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(body) + "\n")
    weights = linearity.measure(tmp_path, header, netlist, NETS)
    unit = weights["main1"]
    # the kit's MiM is near 2 fF/um2, so a 2 um by 2 um unit is near 8 fF
    assert 6e-15 < unit < 11e-15
    assert all(weights[net] == pytest.approx(unit, rel=1e-9) for net in NETS if net != "main0")
    assert weights["main0"] - unit == pytest.approx(0.5e-15, rel=1e-6)


def test_measure_fails_when_ngspice_reads_no_unit(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    # without the kit's library ngspice knows no MiM, so no unit is read
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sar_core top bot_main6\n"
                       "X0 top bot_main6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n.ends\n")
    with pytest.raises(BenchError):
        linearity.measure(tmp_path, header, netlist, NETS)


def test_dnl_and_inl_agree_with_the_array_check_on_the_same_weights():
    # sizing/array_check.py judges an array by sar_model.worst on the same
    # closed-form transitions; the bench's own DNL and INL must match it
    rng = np.random.default_rng(11)
    for _ in range(5):
        weights = {net: count * (1 + 0.004 * rng.standard_normal()) for net, count in IDEAL.items()}
        groups = np.array([weights[net] for net in NETS])
        dnl, inl = sar_model.worst(sar_model.transitions(groups, NETS))
        result = linearity.figures(weights, NETS, 0.5, 0.75)
        assert result["dnl_lsb"] == pytest.approx(dnl[0], abs=1e-9)
        assert result["inl_lsb"] == pytest.approx(inl[0], abs=1e-9)
