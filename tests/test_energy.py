# ---------------------------------------------------------------------------
# test_energy.py    switching-energy model and the 2-bit bench's figures
# ---------------------------------------------------------------------------

import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "sizing"))
sys.path.insert(0, str(ROOT / "benches"))
import energy  # noqa: E402
import energy2b  # noqa: E402

SCRIPT = ROOT / "sizing" / "energy.py"


# The thesis's 2-bit values in C0 VREF^2 (Chapters 2.2 and 2.3).
def test_two_bit_values_of_the_thesis():
    assert energy.two_bit() == pytest.approx({
        "msb": 1.0, "up": 0.25, "down": 1.25,
        "split_msb": 1.0, "split_up": 0.25, "split_down": 0.25})


@pytest.mark.parametrize("mode, states, units", [
    ("conventional", energy.conventional_states, energy.conventional_array(4)),
    ("split", energy.split_states, energy.split_array(4)),
])
def test_model_agrees_with_a_nodal_solve_on_every_code(mode, states, units):
    for code in range(16):
        steps = states(4, code)
        model = energy.conversion_energy(units, steps, 10e-15, 1.8, 120e-15, 0.7e-15)
        nodal = energy.nodal_energy(units, steps, 10e-15, 1.8, 120e-15, 0.7e-15)
        assert model == pytest.approx(nodal, rel=1e-9), (mode, code)


# 8 bits without parasitics, averaged over all codes: 169.668 and 106.168
# C0 VREF^2, 37.4 % saved; the thesis states up to 37 % (Chapter 2.3).
def test_eight_bits():
    conventional = energy.average_energy(8, "conventional", 1.0, 1.0)
    split = energy.average_energy(8, "split", 1.0, 1.0)
    assert conventional == pytest.approx(169.66796875)
    assert split == pytest.approx(106.16796875)
    assert 1 - split / conventional == pytest.approx(0.37426, abs=1e-4)


def test_parasitics_lower_the_saving():
    clean = energy.average_energy(8, "split", 1.0, 1.0) / energy.average_energy(8, "conventional", 1.0, 1.0)
    loaded = (energy.average_energy(8, "split", 1.0, 1.0, 0.1 * 256)
              / energy.average_energy(8, "conventional", 1.0, 1.0, 0.1 * 256))
    assert loaded > clean


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


def test_command_prints_the_three_figures():
    result = run("--bits", "2", "--unit-f", "1e-12", "--vref", "1")
    assert result.returncode == 0, result.stderr
    # 2 bits: 1.75 and 1.25 C0 VREF^2 over the four codes
    assert "conventional_pj = 1.75" in result.stdout
    assert "split_pj = 1.25" in result.stdout
    assert "saving_pct = 28.57" in result.stdout


@pytest.mark.parametrize("arguments", [
    ("--unit-f", "1e-15", "--vref", "1.8"),
    ("--bits", "8", "--unit-f", "-1e-15", "--vref", "1.8"),
    ("--bits", "8", "--unit-f", "1e-15", "--vref", "abc"),
    ("--bits", "13", "--unit-f", "1e-15", "--vref", "1.8"),
    ("--bits", "1", "--unit-f", "1e-15", "--vref", "1.8"),
    ("--bits", "eight", "--unit-f", "1e-15", "--vref", "1.8"),
    ("--bits", "8", "--unit-f", "1e-15", "--vref", "1.8", "--top-parasitic-f", "-1e-15"),
    ("--bits", "8", "--unit-f", "nan", "--vref", "1.8"),
])
def test_bad_input_fails(arguments):
    result = run(*arguments)
    assert result.returncode != 0
    assert "conventional_pj" not in result.stdout


# ------------------------------------------------------------ energy2b post ---

def charges(unit, bottom, top, vref):
    """What energy2b.sp would write for a unit and its parasitics."""
    def model(units, before, after):
        return energy.transition_charge(units, before, after, unit, vref, 4 * top, bottom)
    conventional = energy.conventional_array(2)
    split = energy.split_array(2)
    return {
        "q_msb": model(conventional, [0, 0, 0], [1, 0, 0]),
        "q_up": model(conventional, [1, 0, 0], [1, 1, 0]),
        "q_down": model(conventional, [1, 0, 0], [0, 1, 0]),
        "q_split_down": model(split, [0, 0, 1, 1], [0, 0, 0, 1]),
        "q_bottom": (unit + bottom) * vref, "q_top": (unit + top) * vref,
        "q_both": (bottom + top) * vref, "v_ref": vref,
    }


def write(path, values):
    path.write_text("".join(f"{name} = {value:.9e}\n" for name, value in values.items()))
    return path


def test_unit_and_parasitics_by_hand():
    parts = energy2b.unit_parts(charges(9.8e-15, 0.7e-15, 0.6e-15, 1.8))
    assert parts == pytest.approx({"unit": 9.8e-15, "bottom": 0.7e-15, "top": 0.6e-15})


def test_ratios_of_matching_charges_are_one(tmp_path):
    values = energy2b.read(write(tmp_path / "energy2b.txt", charges(9.8e-15, 0.7e-15, 0.6e-15, 1.8)))
    assert energy2b.ratios(values) == pytest.approx(
        {"msb_ratio": 1, "up_ratio": 1, "down_ratio": 1, "split_down_ratio": 1})


# Twice the charge on the up transition must read as a ratio of 2.
def test_a_doubled_charge_reads_as_two(tmp_path):
    values = charges(9.8e-15, 0.7e-15, 0.6e-15, 1.8)
    values["q_up"] *= 2
    result = energy2b.ratios(energy2b.read(write(tmp_path / "energy2b.txt", values)))
    assert result["up_ratio"] == pytest.approx(2.0)


@pytest.mark.parametrize("body, message", [
    (None, "no deck output"),
    ("q_msb = 1e-14\n", "no value q_up"),
    ("".join(f"{name} = 1e-14\n" for name in energy2b.NAMES).replace("q_top = 1e-14", "q_top = x"),
     "q_top is x"),
])
def test_missing_or_garbled_output_fails(tmp_path, body, message):
    path = tmp_path / "energy2b.txt"
    if body is not None:
        path.write_text(body)
    with pytest.raises(energy2b.BenchError, match=message):
        energy2b.read(path)
