# ---------------------------------------------------------------------------
# test_core_layout.py    the own layout checks on the built sar_core
# ---------------------------------------------------------------------------

import subprocess
import sys

import pytest

from conftest import ROOT

SHIELD = ROOT / "checks" / "shield.py"
RINGS = ROOT / "checks" / "guard_ring.py"
COUPLING = ROOT / "checks" / "coupling.py"
FAULTS = ROOT / "tests" / "cases" / "make_core_faults.py"
CORE = ROOT / "build" / "gds" / "sar_core.gds"
EXTRACTED = ROOT / "build" / "extracted" / "sar_core.spice"
BITS = ",".join(f"bot_{net}" for net in (
    "main6", "main5", "main4", "main3", "main2", "main1", "main0", "maind",
    "sub6", "sub5", "sub4", "sub3", "sub2", "sub1", "sub0", "subd"))


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is not built (run make layout check-layout)")
    return path


def shield(python_exe, gds):
    return subprocess.run([python_exe, str(SHIELD), str(gds), "sar_core",
                           "--exit", "cdac_exit", "--exit", "sar_core_land",
                           "--array", "cdac", "--bits", BITS],
                          capture_output=True, text=True, timeout=600)


@pytest.fixture(scope="module")
def faults(python_exe, tmp_path_factory):
    folder = tmp_path_factory.mktemp("core_faults")
    result = subprocess.run([python_exe, str(FAULTS), str(built(CORE)), str(folder)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_core_shield_passes(python_exe):
    result = shield(python_exe, built(CORE))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith("top plate shielded: 256 plates with identical necks")
    assert "3 exit cell cdac_exit sar_core_land" in result.stdout
    assert "16 bottom-plate nets clear of the route" in result.stdout


def test_core_rings_pass(python_exe):
    result = subprocess.run([python_exe, str(RINGS), str(built(CORE)), "sar_core"],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    # the comparator's two rings and bp_row's two rings; top_reset's one ring
    # of each kind
    assert "in 3 p-tap rings" in result.stdout and "in 3 n-tap rings" in result.stdout


def test_core_coupling_passes():
    result = subprocess.run([sys.executable, str(COUPLING), str(built(EXTRACTED)),
                             "--prefix", "xcomparator_", "--ports", "inp=vcm,inn=top,clk=clk"],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "vcm-xcomparator_x" in result.stdout and "top-xcomparator_y" in result.stdout


def test_shield_cut_between_exit_and_comparator_fails(python_exe, faults):
    result = shield(python_exe, faults / "shield_cut.gds")
    assert result.returncode == 1, result.stdout + result.stderr
    # the cut leaves the shield above it floating up to the reset's landing:
    # 0.40 um of route from 139.14 um to 144.53 um, 2.156 um2
    assert ("top plate unshielded: 2.156 um2 of metal4 with no shield under it, "
            "(105.540, 139.140) to (105.940, 144.530) um") in result.stdout


def test_bit_net_under_route_fails(python_exe, faults):
    result = shield(python_exe, faults / "bit_under_route.gds")
    assert result.returncode == 1, result.stdout + result.stderr
    # a 0.28 um metal2 wire across the 0.40 um route: 0.112 um2
    assert ("top plate unshielded: m2 of bottom-plate net bot_sub0 under the top route, "
            "0.112 um2, (105.540, 137.000) to (105.940, 137.280) um") in result.stdout


def test_bits_need_array(python_exe):
    result = subprocess.run([python_exe, str(SHIELD), str(built(CORE)), "sar_core",
                             "--bits", BITS], capture_output=True, text=True)
    assert result.returncode == 2
    assert "--bits needs --array" in result.stderr


def test_missing_bit_label_cannot_run(python_exe):
    result = subprocess.run([python_exe, str(SHIELD), str(built(CORE)), "sar_core",
                             "--exit", "cdac_exit", "--exit", "sar_core_land",
                             "--array", "cdac", "--bits", "bot_nokit"],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 2
    assert "no label bot_nokit on metal in cell sar_core" in result.stderr


def test_unnamed_landings_fail(python_exe):
    # with the landing cell not named, its pads count as bare route metal
    result = subprocess.run([python_exe, str(SHIELD), str(built(CORE)), "sar_core",
                             "--exit", "cdac_exit", "--exit", "no_such_landing"],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "top plate unshielded" in result.stdout
