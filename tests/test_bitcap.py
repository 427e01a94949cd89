# ---------------------------------------------------------------------------
# test_bitcap.py    capacitance of each bit to the top plate
# ---------------------------------------------------------------------------

import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "sizing"))
import bitcap  # noqa: E402

CASES = ROOT / "tests" / "cases" / "bitcap"
SCRIPT = ROOT / "sizing" / "bitcap.py"


def test_parse_counts_units_and_wiring():
    name, ports, units, wiring = bitcap.parse(CASES / "small.spice")
    assert name == "small"
    assert ports == ["b2", "b1", "b0", "top", "VSS"]
    assert units == {"b2": 4, "b1": 2, "b0": 1}
    assert wiring == pytest.approx({"VSS": 10e-15, "b2": 4e-15, "b1": 2.5e-15,
                                    "b0": 1.5e-15}, rel=1e-9)


# By hand: a 4 x 4 unit is 32 fF, so b2 is 4 x 32 + 4.0 = 132.0 fF,
# b1 2 x 32 + 2.5 = 66.5 fF and b0 32 + 1.5 = 33.5 fF. The wiring between
# b0 and b1 holds no charge, both being at 0 V.
def test_simulation_against_hand_calculation():
    name, ports, _, _ = bitcap.parse(CASES / "small.spice")
    found = bitcap.simulate(CASES / "small.spice", name, ports, None, None)
    assert found["b2"] == pytest.approx(132.0e-15, rel=1e-3)
    assert found["b1"] == pytest.approx(66.5e-15, rel=1e-3)
    assert found["b0"] == pytest.approx(33.5e-15, rel=1e-3)
    # the dummy has both plates on VSS, so only the wiring counts
    assert found["VSS"] == pytest.approx(10e-15, rel=1e-3)


def test_report_per_unit_and_spread():
    text = bitcap.report(CASES / "small.spice", None, None)
    assert "| b2 | 4 | 4.000 | 1.000 | 132.00 | 33.000 |" in text
    assert "| b0 | 1 | 1.500 | 1.500 | 33.50 | 33.500 |" in text
    assert "least 33.000 fF (b2), greatest 33.500 fF (b0)" in text


@pytest.mark.parametrize("values", [
    {"a": 2.0, "b": 1.0, "c": 3.0},
    {"c": 3.0, "b": 1.0, "a": 2.0},
])
def test_spread_in_both_orders(values):
    assert bitcap.spread(values) == (("b", 1.0), ("c", 3.0))


def test_spread_of_nothing_fails():
    with pytest.raises(bitcap.BadInput):
        bitcap.spread({})


@pytest.mark.parametrize("case, message", [
    ("absent.spice", "no such netlist"),
    ("garbled.spice", "unreadable value 1.5xF"),
    ("no_subckt.spice", "no .subckt line with a port top"),
])
def test_bad_input_fails(case, message):
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), "--no-sim"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert message in result.stderr
    assert "|" not in result.stdout


def test_missing_model_library_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "small.spice"),
                             "--library", str(tmp_path / "nokit.lib.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no model library" in result.stderr
