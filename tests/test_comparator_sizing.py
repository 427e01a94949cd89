# ---------------------------------------------------------------------------
# test_comparator_sizing.py    input pair noise, offset and choice
# ---------------------------------------------------------------------------

import math
import re
import shutil
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "sizing"))
import comparator  # noqa: E402
import params  # noqa: E402
import unit_cap  # noqa: E402

NETLIST = (ROOT / "netlist" / "comparator.spice").read_text()
CORNER = "tt_1v80_27c"
KIT_FILES = ("libs.tech/combined/sky130.lib.spice",
             "libs.tech/combined/continuous/models_global.spice",
             "libs.tech/combined/continuous/models_fet.spice")


@pytest.fixture(scope="module")
def drawn():
    """The output and figures of one ngspice run: 4 fingers of 2 x 0.5 um."""
    text = comparator.ngspice(comparator.candidate_deck(NETLIST, 4, 0.5, 2.0, CORNER))
    return text, comparator.figures(text, 4, 0.5, 2.0, CORNER, comparator.mismatch_model())


def noise_factors():
    """rnoia and rnoib of the kit's nfet_01v8 cards, the same in every bin."""
    path = unit_cap.kit_root() / KIT_FILES[2]
    cards = "\n".join(comparator.device_subcircuit(path))
    found = {name: set(re.findall(rf"\b{name}\s*=\s*([0-9.eE+-]+)", cards)) for name in ("rnoia", "rnoib")}
    assert all(len(values) == 1 for values in found.values()), found
    return tuple(float(found[name].pop()) for name in ("rnoia", "rnoib"))


# ----------------------------------------------------------------- noise ---

# The kit's cards select BSIM4's holistic channel noise (tnoiMod = 1), whose
# density is 4kT [(rnoia (gm + gmbs) + gds)^2 - rnoib^2 (gm + gmbs + gds)^2]
# Vdseff / Id. At this bias that is a gamma near 2, not the long-channel 2/3,
# which would put the hand figure 1.7 times low. Gamma is worked out from the
# operating point by that expression rather than taken from the noise
# analysis, and a factor of 2 lost in S or in 2 t_int moves the script's
# figure by 41 % against it.
def test_noise_against_hand_calculation(drawn):
    _, row = drawn
    rnoia, rnoib = noise_factors()
    gm, gmbs, gds = row["finger_gm"], row["finger_gmbs"], row["finger_gds"]
    channel = ((rnoia * (gm + gmbs) + gds) ** 2 - (rnoib * (gm + gmbs + gds)) ** 2) \
        * row["finger_vdseff"] / row["finger_id"]
    gamma = channel / gm
    kt = comparator.BOLTZMANN * (27.0 + 273.15)
    density = 2 * 4 * kt * gamma / row["gm_side"]
    assert row["gm_side"] == pytest.approx(4 * gm, rel=1e-5)
    assert row["gain_1"] == pytest.approx(row["gm_side"], rel=0.02)
    assert 0.2e-9 < row["t_int"] < 0.7e-9
    assert row["noise_mv"] == pytest.approx(math.sqrt(density / (2 * row["t_int"])) * 1e3, rel=0.2)


def test_flicker_is_below_the_floor_at_the_white_frequency(drawn):
    _, row = drawn
    assert row["density_0"] > row["density_1"] > row["density_2"]
    assert row["density_1"] - row["density_2"] < 0.5 * row["density_2"]


# ---------------------------------------------------------------- offset ---

# By hand at 4 fingers of 2 x 0.5 um: the geometry factor of delvto is
# (0.008*8/0.5 + 0.992)(0.035*7/2 + 0.965)(0.001*56/1 + 0.999)
# = 1.120 x 1.0875 x 1.055 = 1.28498, so one finger deviates by
# 3.356 mV x 1.28498 / sqrt(1) = 4.3124 mV, the mean of four by 2.1562 mV
# and the pair by sqrt(2) times that, 3.0493 mV.
def test_offset_sigma_against_hand_calculation():
    model = comparator.mismatch_model()
    assert model["vth"] == pytest.approx(3.356e-3)
    assert model["beta"] is None
    assert comparator.offset_sigma(model, 4, 0.5, 2.0) == pytest.approx(3.0493e-3, rel=0.01)


# ---------------------------------------------------------------- choice ---

def row(fingers, length, **changes):
    figures = {"fingers": fingers, "length_um": length, "area_um2": fingers * 2.0 * length,
               "noise_mv": 0.3, "offset_mv": 9.0}
    figures.update(changes)
    figures["meets"] = comparator.meets(figures)
    return figures


@pytest.mark.parametrize("order", [1, -1])
def test_choice_is_the_least_area_in_either_order(order):
    rows = [row(2, 0.5, offset_mv=12.9), row(2, 1.0), row(4, 0.5), row(6, 0.5), row(4, 1.0)][::order]
    chosen = comparator.choose(rows)
    assert (chosen["fingers"], chosen["length_um"]) == (4, 0.5)
    rows = [row(4, 0.5, noise_mv=0.7), row(2, 1.0), row(8, 0.5)][::order]
    chosen = comparator.choose(rows)
    assert (chosen["fingers"], chosen["length_um"]) == (2, 1.0)


@pytest.mark.parametrize("changes, meets", [
    ({"offset_mv": 11.99}, True), ({"offset_mv": 12.01}, False),
    ({"noise_mv": 0.599}, True), ({"noise_mv": 0.601}, False),
])
def test_each_target_just_inside_and_just_past(changes, meets):
    candidate = row(4, 0.5, **changes)
    assert candidate["meets"] is meets
    chosen = comparator.choose([row(6, 0.5), candidate])
    assert chosen["fingers"] == (4 if meets else 6)


def test_no_passing_candidate_fails():
    with pytest.raises(comparator.SizingError, match="no candidate"):
        comparator.choose([row(2, 0.5, offset_mv=13.0)])


# --------------------------------------------------------------- netlist ---

def test_pair_is_found_by_its_nets(tmp_path):
    text = NETLIST.replace(".subckt comparator", ".subckt comparator_drawn")
    body = "\n".join([".subckt comparator inp inn clk out outb VDD VSS",
                      "Xa x y inp inn tail VSS nfet_pair",
                      "Xb y x inn inp tail VSS nfet_pair",
                      "Xlatch_one left left right right x VSS nfet_pair",
                      "Xlatch_two right right left left y VSS nfet_pair",
                      ".ends", text])
    pair = comparator.input_pair(body)
    assert (pair["fingers"], pair["dummies"], pair["source"], pair["width"], pair["length"]) == \
        (2, 1.0, "tail", 2.0, 0.5)
    assert comparator.latch_devices(body) == [("Xlatch_one", "XA"), ("Xlatch_two", "XA")]
    candidate = comparator.candidate_netlist(body, 6, 1.0, 2.0)
    assert len(re.findall(r"(?m)^Xinput_x\d+ x inp tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1$", candidate)) == 6
    assert len(re.findall(r"(?m)^Xdummy_y\d+ y VSS VSS VSS ", candidate)) == 6
    assert not re.search(r"(?m)^X[ab] ", candidate)


def test_netlist_without_the_pair_fails():
    text = re.sub(r"(?m)^Xin\d .*\n", "", NETLIST)
    with pytest.raises(comparator.SizingError, match="inp or inn"):
        comparator.input_pair(text)


# --------------------------------------------------------------- the kit ---

def garbled_kit(tmp_path, monkeypatch, edit):
    """A copy of the kit files the script reads, with EDIT applied."""
    root = unit_cap.kit_root()
    for relative in KIT_FILES:
        target = tmp_path / "sky130A" / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(edit(relative, (root / relative).read_text()))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def in_device(name, text, old, new):
    """TEXT with the first OLD inside the nfet_01v8 subcircuit replaced,
    where NAME is the file that holds it."""
    if not name.endswith("models_fet.spice"):
        return text
    start = text.index(".subckt  sky130_fd_pr__nfet_01v8  d g s b")
    end = text.index(".ends", start)
    assert old in text[start:end], old
    return text[:start] + text[start:].replace(old, new, 1)


DELTOX = ("* + deltox = 0.3*(sw_tox_lv_corner - sw_tox_lv_nom) + sw_tox_lv_mc + sw_mm_tox_lv * "
          "mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(unit_cap.KitError, match="no sky130A"):
        comparator.mismatch_model()


def test_missing_model_file_fails(tmp_path, monkeypatch):
    garbled_kit(tmp_path, monkeypatch, lambda name, text: text)
    (tmp_path / "sky130A" / KIT_FILES[1]).unlink()
    with pytest.raises(unit_cap.KitError, match="no kit file"):
        comparator.mismatch_model()


@pytest.mark.parametrize("edit, message", [
    (lambda name, text: text.replace("sw_mm_vth0_sky130_fd_pr__nfet_01v8 =", "sw_mm_other ="),
     "no parameter sw_mm_vth0_sky130_fd_pr__nfet_01v8"),
    (lambda name, text: text.replace(".param mismatch_factor=1", ".param other_factor=1"),
     "no parameter mismatch_factor"),
    (lambda name, text: in_device(name, text, "(0.008*8/l+0.992)", "(0.008*8/l+0.992*nf)"),
     "not an expression this script reads"),
    (lambda name, text: in_device(name, text, "delvto = {swx_vth*", "delvto = {swx_vth+"),
     "not a threshold times a geometry factor"),
    (lambda name, text: in_device(name, text, "AGAUSS(0,1.0,1)/sqrt(l*w*mult)", "AGAUSS(0,1.0,1)/sqrt(l*mult)"),
     "not a mismatch term"),
    (lambda name, text: in_device(name, text, DELTOX, DELTOX[2:]), "not an expression this script reads"),
])
def test_garbled_kit_file_fails(tmp_path, monkeypatch, edit, message):
    garbled_kit(tmp_path, monkeypatch, edit)
    with pytest.raises(unit_cap.KitError, match=message):
        comparator.mismatch_model()


# With deltox active the current factor varies by sw_mm_tox_lv / toxe =
# 3.443e-3 um per sqrt(um2) and adds Id/gm times that, in quadrature, to
# each finger: at Id/gm = 0.1 V, 4.3124 mV and 0.3443 mV give 4.3261 mV a
# finger, 3.0590 mV the pair.
def test_active_current_factor_is_used(tmp_path, monkeypatch):
    braced = "+ deltox = {" + DELTOX.split("= ", 1)[1] + "}"
    garbled_kit(tmp_path, monkeypatch, lambda name, text: in_device(name, text, DELTOX, braced))
    model = comparator.mismatch_model()
    assert model["beta_name"] == "sw_mm_tox_lv"
    assert model["beta"] == pytest.approx(3.443e-3)
    assert comparator.offset_sigma(model, 4, 0.5, 2.0, 0.1) == pytest.approx(3.0590e-3, rel=1e-3)
    with pytest.raises(comparator.SizingError, match="Id/gm"):
        comparator.offset_sigma(model, 4, 0.5, 2.0)


# -------------------------------------------------------- ngspice output ---

def test_output_missing_a_measurement_fails(drawn):
    text, _ = drawn
    model = comparator.mismatch_model()
    cut = re.sub(r"(?m)^t_int = .*$", "", text)
    with pytest.raises(comparator.SizingError, match="no t_int"):
        comparator.figures(cut, 4, 0.5, 2.0, CORNER, model)
    garbled = re.sub(r"(?m)^density_1 = .*$", "density_1 = nan", text)
    with pytest.raises(comparator.SizingError, match="density_1"):
        comparator.figures(garbled, 4, 0.5, 2.0, CORNER, model)
    with pytest.raises(comparator.SizingError, match="no offset"):
        comparator.measurements("meas dc balance failed!\n", ("offset",))


def test_missing_ngspice_fails(monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(comparator.SizingError, match="ngspice is not on PATH"):
        comparator.ngspice("* nothing\n.end\n")


# ---------------------------------------------------------------- params ---

def test_both_generators_keep_each_others_keys(tmp_path):
    shutil.copy(ROOT / "design" / "params.tcl", tmp_path / "params.tcl")
    params.write({"pair_fingers": "4", "pair_length": "0.50", "pair_finger_width": "2.00"}, tmp_path)
    unit_cap.write_params({"side_um": 2.5}, tmp_path)
    tcl = (tmp_path / "params.tcl").read_text()
    spice = (tmp_path / "params.spice").read_text()
    assert re.findall(r"(?m)^set (\w+) (\S+)$", tcl) == [
        ("unit_side", "2.50"), ("pair_fingers", "4"), ("pair_length", "0.50"), ("pair_finger_width", "2.00")]
    assert re.findall(r"(?m)^\.param (\w+) = (\S+)$", spice) == re.findall(r"(?m)^set (\w+) (\S+)$", tcl)
    for text in (tcl, spice):
        assert "Generated by sizing/unit_cap.py and sizing/comparator.py" in text


def test_unknown_line_in_params_fails(tmp_path):
    (tmp_path / "params.tcl").write_text("set unit_side 2.00\nputs hello\n")
    with pytest.raises(params.ParamsError, match="puts hello"):
        params.write({"pair_fingers": "4"}, tmp_path)
