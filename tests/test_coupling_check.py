# ---------------------------------------------------------------------------
# test_coupling_check.py    mirrored couplings of an extracted comparator
# ---------------------------------------------------------------------------

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "checks"))
import coupling  # noqa: E402

NETS = ("clk", "clk_i", "x", "y", "left", "right", "inp", "inn")


def netlist(path, values):
    """An extracted-looking comparator: one capacitor of VALUES[pair] fF
    for each pair, split over two pieces of the first net, and 1 fF to VSS
    on every net."""
    lines = ["* extracted by a test", ".subckt comparator inp inn clk out outb VDD VSS"]
    count = 0
    for (first, second), femto in values.items():
        for piece in ("a_1_2n1", "a_3_4n2"):
            lines.append(f"C{count} {first}__{piece} {second} {femto / 2:.6g}f")
            count += 1
    for name in NETS:
        lines.append(f"C{count} {name} VSS 1f")
        count += 1
    lines.append(".ends")
    path.write_text("\n".join(lines) + "\n")
    return path


def matched(**changes):
    values = {("clk", "left"): 0.35, ("clk", "right"): 0.35, ("clk", "x"): 0.1,
              ("clk", "y"): 0.1, ("clk_i", "left"): 1.0, ("clk_i", "right"): 1.0,
              ("clk_i", "x"): 0.5, ("clk_i", "y"): 0.5, ("inp", "x"): 1.7,
              ("inn", "y"): 1.7, ("inp", "y"): 0.1, ("inn", "x"): 0.1}
    for key, value in changes.items():
        values[tuple(key.split("_to_"))] = value
    return values


def run(path):
    return coupling.main([str(path)])


def test_matched_netlist_passes(tmp_path, capsys):
    assert run(netlist(tmp_path / "a.spice", matched())) == coupling.PASS
    assert "couplings matched: 8 mirrored pairs" in capsys.readouterr().out


def test_pieces_of_a_net_add_up(tmp_path):
    found = coupling.couplings(netlist(tmp_path / "a.spice", matched()))
    assert found[("clk_i", "left")] == pytest.approx(1.0e-15)
    assert found[("inp", "x")] == pytest.approx(1.7e-15)


# 0.2 fF governs below 2 fF, 10 % above
@pytest.mark.parametrize("first, second, ok", [
    (1.0, 0.81, True), (1.0, 0.79, False), (0.79, 1.0, False), (0.81, 1.0, True),
])
def test_absolute_limit_in_both_orders(tmp_path, first, second, ok):
    path = netlist(tmp_path / "a.spice", matched(clk_i_to_left=first, clk_i_to_right=second))
    assert run(path) == (coupling.PASS if ok else coupling.FAIL)


@pytest.mark.parametrize("first, second, ok", [
    (10.0, 9.05, True), (10.0, 8.95, False), (8.95, 10.0, False), (9.05, 10.0, True),
])
def test_relative_limit_in_both_orders(tmp_path, first, second, ok):
    path = netlist(tmp_path / "a.spice", matched(inp_to_x=first, inn_to_y=second))
    assert run(path) == (coupling.PASS if ok else coupling.FAIL)


def test_unmatched_pair_is_named(tmp_path, capsys):
    run(netlist(tmp_path / "a.spice", matched(clk_to_x=0.78, clk_to_y=6.86)))
    output = capsys.readouterr().out
    assert "clk-x   0.780 fF" in output and "UNMATCHED" in output
    assert "couplings unmatched: 1 of 8" in output


def test_missing_netlist_cannot_run(tmp_path):
    assert run(tmp_path / "none.spice") == coupling.CANNOT_RUN


def test_garbled_value_cannot_run(tmp_path):
    path = netlist(tmp_path / "a.spice", matched())
    path.write_text(path.read_text().replace("0.5f", "zero", 1))
    assert run(path) == coupling.CANNOT_RUN


def test_missing_net_cannot_run(tmp_path, capsys):
    values = {key: value for key, value in matched().items() if "clk_i" not in key}
    path = netlist(tmp_path / "a.spice", values)
    path.write_text(path.read_text().replace("clk_i", "clk_other"))
    assert run(path) == coupling.CANNOT_RUN
    assert "net clk_i is not in the extracted netlist" in capsys.readouterr().out


def test_netlist_without_capacitors_cannot_run(tmp_path):
    path = tmp_path / "a.spice"
    path.write_text(".subckt comparator inp inn\n.ends\n")
    assert run(path) == coupling.CANNOT_RUN
