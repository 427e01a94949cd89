# ---------------------------------------------------------------------------
# test_sizing.py    unit capacitor, behavioural SAR loop and array check
# ---------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "sizing"))
import array_check  # noqa: E402
import sar_model  # noqa: E402
import unit_cap  # noqa: E402

NETS, COUNTS = sar_model.read_weights()


# ---------------------------------------------------------------- the kit ---

def simulated_unit(side, cap="nom"):
    """One kit MiM unit's capacitance from an ngspice AC run."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    base = unit_cap.kit_root() / "libs.tech" / "combined" / "continuous"
    deck = "\n".join([
        "one MiM unit",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {base / f'parameters_cap_{cap}.spice'}",
        f".include {base / 'parameters_fet_tt.spice'}",
        f".include {base / 'parameters_res_nom.spice'}",
        f".include {base / 'models_global.spice'}",
        f".include {base / 'models_capacitors.spice'}",
        "V1 a 0 dc 0 ac 1",
        f"X1 a 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}",
        ".control", "ac lin 1 1meg 1meg",
        "let c = imag(-i(V1))/(2*pi*1e6)", "print c", ".endc", ".end", ""])
    result = subprocess.run(["ngspice", "-b"], input=deck, capture_output=True, text=True)
    found = re.search(r"^c\s*=\s*([0-9.eE+-]+)", result.stdout, re.M)
    assert found, result.stdout + result.stderr
    return float(found.group(1))


@pytest.mark.parametrize("side, cap", [(2.0, "nom"), (2.0, "high"), (4.0, "low")])
def test_unit_from_coefficients_against_simulation(side, cap):
    model = unit_cap.combined_model(cap)
    assert unit_cap.unit_capacitance(side, model) == pytest.approx(simulated_unit(side, cap), rel=0.01)


def test_mismatch_coefficients_read_from_the_kit():
    assert unit_cap.combined_model("nom")["mismatch"] == pytest.approx(4.7e-3)
    reference = unit_cap.reference_model()
    assert reference["mismatch"] == pytest.approx(0.028)
    assert unit_cap.smallest_side() == pytest.approx(1.0)


# By hand at 2 um with cap high: 2.23 fF/um2 x (2.245 um)^2 = 11.239 fF, 256
# units 2.877 pF; kT at 398.15 K is 5.497e-21 J, so sqrt(kT/C) = 43.71 uV,
# and an LSB at 1.62 V is 6.328 mV: 0.00691 LSB rms.
def test_ktc_by_hand():
    model = unit_cap.combined_model("high")
    assert unit_cap.unit_capacitance(2.0, model) == pytest.approx(11.239e-15, rel=1e-3)
    assert unit_cap.ktc_lsb(2.0, model, COUNTS, 1.62, 125.0) == pytest.approx(0.00691, rel=2e-3)


def garbled_kit(tmp_path, monkeypatch, edit):
    """A copy of the kit files the script reads, with EDIT applied."""
    root = unit_cap.kit_root()
    for relative in ("libs.tech/combined/continuous/parameters_cap_nom.spice",
                     "libs.tech/combined/continuous/models_global.spice",
                     "libs.tech/combined/continuous/models_capacitors.spice"):
        target = tmp_path / "sky130A" / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        text = (root / relative).read_text()
        target.write_text(edit(relative, text))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(unit_cap.KitError, match="no sky130A"):
        unit_cap.combined_model("nom")


def test_missing_kit_file_fails(tmp_path, monkeypatch):
    garbled_kit(tmp_path, monkeypatch, lambda name, text: text)
    (tmp_path / "sky130A/libs.tech/combined/continuous/models_global.spice").unlink()
    with pytest.raises(unit_cap.KitError, match="no kit file"):
        unit_cap.combined_model("nom")


@pytest.mark.parametrize("edit, message", [
    (lambda name, text: text.replace("sw_mm_cmim", "sw_mm_other"), "no parameter sw_mm_cmim"),
    (lambda name, text: re.sub(r"sw_cap_mim_ca = \{[^}]*\}", "sw_cap_mim_ca = {2e-15+abc}", text),
     "is not a number"),
    (lambda name, text: text.replace("sqrt(wc*lc*mult)", "sqrt(wc*mult)"), "not the one this script reads"),
])
def test_garbled_kit_file_fails(tmp_path, monkeypatch, edit, message):
    garbled_kit(tmp_path, monkeypatch, edit)
    with pytest.raises(unit_cap.KitError, match=message):
        unit_cap.combined_model("nom")


# ---------------------------------------------------------------- targets ---

def row(side, **changes):
    figures = {"side_um": side, "ktc_lsb": 0.01, "dnl997": 0.1, "inl997": 0.1,
               "yield_reference": 0.99}
    figures.update(changes)
    figures["meets"] = unit_cap.meets(figures)
    return figures


@pytest.mark.parametrize("changes, meets", [
    ({"ktc_lsb": 0.0499}, True), ({"ktc_lsb": 0.0501}, False),
    ({"dnl997": 0.1499}, True), ({"dnl997": 0.1501}, False),
    ({"inl997": 0.1999}, True), ({"inl997": 0.2001}, False),
    ({"yield_reference": 0.95}, True), ({"yield_reference": 0.9499}, False),
])
def test_each_target_just_inside_and_just_past(changes, meets):
    assert row(2.0, **changes)["meets"] is meets


@pytest.mark.parametrize("order", [1, -1])
def test_choice_is_the_smallest_passing_in_either_order(order):
    rows = [row(1.5, yield_reference=0.9), row(2.0), row(2.5), row(3.0)][::order]
    assert unit_cap.choose(rows)["side_um"] == 2.0


def test_no_passing_candidate_fails():
    with pytest.raises(unit_cap.KitError, match="no candidate"):
        unit_cap.choose([row(1.0, dnl997=0.3)])


def test_params_match_the_drawn_leaf():
    chosen = float(re.search(r"unit_side ([0-9.]+)", (ROOT / "design" / "params.tcl").read_text()).group(1))
    spice = float(re.search(r"unit_side = ([0-9.]+)", (ROOT / "design" / "params.spice").read_text()).group(1))
    leaf = (ROOT / "cells" / "cap_unit.spice").read_text()
    drawn = re.search(r"w=([0-9.]+) l=([0-9.]+)", leaf).groups()
    tiler = (ROOT / "tcl" / "becktile" / "cc_array.tcl").read_text()
    size = float(re.search(r"size\s+([0-9.]+)", tiler).group(1))
    neck = float(re.search(r"neck\s+([0-9.]+)", tiler).group(1))
    assert chosen == spice == float(drawn[0]) == float(drawn[1])
    assert size - 2 * neck == pytest.approx(chosen)


# ------------------------------------------------------ behavioural loop ---

def test_ideal_transitions_are_whole_lsbs():
    levels = sar_model.transitions([COUNTS], NETS)[0] * 256
    assert levels == pytest.approx(np.arange(1, 256))
    dnl, inl = sar_model.worst(sar_model.transitions([COUNTS], NETS))
    assert dnl[0] == pytest.approx(0, abs=1e-12) and inl[0] == pytest.approx(0, abs=1e-12)


def test_loop_agrees_with_transitions_on_a_ramp():
    groups = sar_model.monte_carlo(COUNTS, 0.01, 1, 7, NETS)[0]
    levels = sar_model.transitions([groups], NETS)[0]
    ramp = np.linspace(0, 1, 200001, endpoint=False)
    codes = sar_model.convert(ramp, groups, NETS)
    edges = ramp[np.flatnonzero(np.diff(codes)) + 1]
    assert np.all(np.diff(codes) >= 0)
    assert edges == pytest.approx(levels, abs=1.5 / 200000)


# One MSB unit removed: code 128 then starts one unit early, the 127/128
# step is one LSB short of the 255 LSB span, so its DNL is close to -1.
def test_missing_msb_unit_gives_dnl_near_minus_one():
    groups = np.array(COUNTS, dtype=float)
    groups[NETS.index("sub6")] -= 1
    dnl, _ = sar_model.dnl_inl(sar_model.transitions([groups], NETS))
    assert dnl[0][126] == pytest.approx(-1.0, abs=0.02)


@pytest.mark.parametrize("body", ["set weights {main6 64 main5}\n", "set weights {main6 x}\n",
                                  "set other 1\n"])
def test_garbled_weights_fail(tmp_path, body):
    path = tmp_path / "weights.tcl"
    path.write_text(body)
    with pytest.raises(sar_model.ModelError):
        sar_model.read_weights(path)


def test_weights_without_a_split_group_fail():
    with pytest.raises(sar_model.ModelError, match="no net subd"):
        sar_model.split_groups([net for net in NETS if net != "subd"])


# ------------------------------------------------------------ array check ---

def extracted(path, wiring=None, side=2, skip=None):
    lines = [f".subckt cdac {' '.join(NETS)} top VSS"]
    count = 0
    for net, weight in zip(NETS, COUNTS):
        units = weight - 1 if net == skip else weight
        for _ in range(units):
            lines.append(f"X{count} top {net} sky130_fd_pr__cap_mim_m3_1 l={side} w={side}")
            count += 1
    for index, (net, value) in enumerate((wiring or {}).items()):
        lines.append(f"Cw{index} {net} top {value}")
    lines.append(".ends")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_array_check_of_an_ideal_array(tmp_path):
    figures = array_check.check(extracted(tmp_path / "a.spice", {"VSS": 1e-13}), samples=50)
    assert figures["dnl_nominal_lsb"] == pytest.approx(0, abs=1e-9)
    # 256 units of 11.239 fF against 100 fF
    assert figures["attenuation"] == pytest.approx(2877.2 / 2977.2, rel=1e-3)
    assert figures["stands"] == 1


# 2 fF more on main0 (a 1-unit bit of 11.24 fF) makes its code step 0.178 LSB
# wide of the rest, which the nominal DNL must show.
def test_array_check_sees_extra_wiring_on_one_bit(tmp_path):
    figures = array_check.check(extracted(tmp_path / "a.spice", {"main0": 2e-15}), samples=20)
    assert figures["dnl_nominal_lsb"] == pytest.approx(2 / 11.239, rel=0.02)


def test_array_check_refuses_a_netlist_off_the_weights(tmp_path):
    with pytest.raises(Exception, match="main6 holds 63 units"):
        array_check.check(extracted(tmp_path / "a.spice", skip="main6"), samples=5)
