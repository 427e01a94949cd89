# ---------------------------------------------------------------------------
# test_bitload.py    per-bit wiring capacitance to top, on drawn netlists
# ---------------------------------------------------------------------------

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc" / "core_study"))
sys.path.insert(0, str(ROOT / "checks"))
import bitload  # noqa: E402
from coupling import CannotRun  # noqa: E402

MIM = "sky130_fd_pr__cap_mim_m3_1 l=2 w=2"


def netlist(path, prefix, extra, units=None):
    """A flat netlist with every group's MiM units to top, one dummy, and
    EXTRA capacitor lines; UNITS overrides a group's unit count."""
    lines = ["* drawn for the test", ".subckt sar_core top VSS"]
    k = 0
    for net, weight in bitload.weights():
        for _ in range((units or {}).get(net, weight)):
            lines.append(f"X{k} top {prefix}{net}__t{k} {MIM}")
            k += 1
    lines.append(f"X{k} VSS VSS {MIM}")
    lines += extra
    lines.append(".ends")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_hand_worked_group(tmp_path):
    # main6: 64 units, 6.4 fF to top alone and 12.8 fF in the core, so the
    # core adds 0.1 fF a unit, 1.081 % of a 9.25 fF unit; sub0, its single
    # unit, 0.5 fF in both
    cdac = netlist(tmp_path / "cdac.spice", "", ["C1 top main6 6.4f", "C2 top sub0 0.5f",
                                                  "C3 top VSS 100f"])
    core = netlist(tmp_path / "core.spice", "bot_", ["C1 top__a bot_main6__b 12.8f",
                                                     "C2 top bot_sub0 0.5e-15",
                                                     "C3 top VSS 120f"])
    rows = {row[0]: row for row in bitload.table(cdac, core)}
    assert rows["main6"][4] == pytest.approx(0.1, abs=1e-9)
    assert rows["main6"][5] == pytest.approx(0.2, abs=1e-9)
    assert rows["main6"][6] == pytest.approx(0.1, abs=1e-9)
    assert rows["main6"][7] == pytest.approx(100 * 0.1 / 9.25, rel=1e-9)
    assert rows["sub0"][6] == pytest.approx(0.0, abs=1e-12)
    assert rows["main5"][2] == 0.0
    nets = bitload.weights()
    assert bitload.other(core, "bot_", nets) == pytest.approx(120.0)


def test_group_one_unit_short_fails(tmp_path):
    cdac = netlist(tmp_path / "cdac.spice", "", ["C1 top main6 6.4f"])
    core = netlist(tmp_path / "core.spice", "bot_", ["C1 top bot_main6 6.4f"], {"sub6": 63})
    with pytest.raises(CannotRun, match="sar_core: sub6 has 63 units, not 64"):
        bitload.table(cdac, core)


def test_garbled_capacitor_fails(tmp_path):
    cdac = netlist(tmp_path / "cdac.spice", "", ["C1 top main6 six"])
    core = netlist(tmp_path / "core.spice", "bot_", ["C1 top bot_main6 6.4f"])
    with pytest.raises(CannotRun, match="capacitance six is not a number"):
        bitload.table(cdac, core)


def test_missing_netlist_fails(tmp_path, capsys):
    code = bitload.main(["--cdac", str(tmp_path / "none.spice"),
                         "--core", str(tmp_path / "none.spice"), "--out", str(tmp_path / "o.md")])
    assert code == 2
    assert "bitload cannot run" in capsys.readouterr().err
    assert not (tmp_path / "o.md").exists()
