# ---------------------------------------------------------------------------
# test_shield_check.py    top-plate shield check on drawn cases
# ---------------------------------------------------------------------------

import re
import subprocess

import pytest

from conftest import ROOT

CHECK = ROOT / "checks" / "shield.py"
GENERATOR = ROOT / "tests" / "cases" / "make_shields.py"
CDAC = ROOT / "build" / "gds" / "cdac.gds"


@pytest.fixture(scope="module")
def cases(python_exe, tmp_path_factory):
    folder = tmp_path_factory.mktemp("shields")
    result = subprocess.run([python_exe, str(GENERATOR), str(folder)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder


def run_check(python_exe, gds, top="TOP"):
    return subprocess.run([python_exe, str(CHECK), str(gds), top],
                          capture_output=True, text=True, timeout=300)


def problems(result):
    return [line for line in result.stdout.splitlines()
            if line.startswith("top plate unshielded:")]


def bare(result):
    """Areas of the metal4 pieces reported without shield, in um2."""
    return [float(found) for found in
            re.findall(r"unshielded: ([0-9.]+) um2 of metal4", result.stdout)]


# ------------------------------------------------------------------ passes ---

def test_built_array_passes(python_exe):
    if not CDAC.is_file():
        pytest.fail(f"{CDAC} is not built (run make layout)")
    result = run_check(python_exe, CDAC, "cdac")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith("top plate shielded: 256 plates with identical necks")


def test_clean_case_passes(python_exe, cases):
    result = run_check(python_exe, cases / "clean.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    # sixteen necks of 0.40 x 1.34 um
    assert "4 plates with identical necks (8.58 um2)" in result.stdout
    assert "1 exit cell TOP_exit" in result.stdout


# ------------------------------------------------------------------- fails ---

@pytest.mark.parametrize("case, areas", [
    ("stub_shield_cut", [0.12]),         # 0.40 x 0.30 um of stub
    ("trunk_shield_cut", [0.40]),        # 1.00 x 0.40 um of trunk
    ("long_neck", [0.12, 0.12]),         # two stubs, 0.30 um past the band each
    ("exit_flat", [1.04]),               # the exit's 0.80 x 1.30 um, no exit cell
    ("exit_elsewhere", [1.256]),         # 0.54 x 0.40 um feed and 0.80 x 1.30 um landing
])
def test_bare_metal4_fails(python_exe, cases, case, areas):
    result = run_check(python_exe, cases / f"{case}.gds")
    assert result.returncode == 1, result.stdout + result.stderr
    assert bare(result) == pytest.approx(areas, abs=0.005)
    assert "top plate shielded" not in result.stdout


def test_hand_worked_area(python_exe, cases):
    # 2.00 um by 0.40 um of metal4 beyond the ring: 0.80 um2
    result = run_check(python_exe, cases / "hand_strip.gds")
    assert result.returncode == 1
    assert ("top plate unshielded: 0.800 um2 of metal4 with no shield under it, "
            "(16.960, 10.000) to (18.960, 10.400) um") in result.stdout


def test_exit_passes_only_in_exit_cell(python_exe, cases):
    assert run_check(python_exe, cases / "clean.gds").returncode == 0
    assert run_check(python_exe, cases / "exit_flat.gds").returncode == 1


def test_track_under_neck_fails(python_exe, cases):
    result = run_check(python_exe, cases / "track_under_neck.gds")
    assert result.returncode == 1, result.stdout + result.stderr
    assert problems(result) == [
        "top plate unshielded: m2 of another net under a neck, 0.375 um2, "
        "(0.000, 3.200) to (1.340, 3.480) um"]


@pytest.mark.parametrize("case, plate", [
    ("neck_differs", "(9.220, 9.220) to (13.220, 13.220) um"),
    ("neck_differs_first", "(1.340, 1.340) to (5.340, 5.340) um"),
])
def test_differing_neck_fails(python_exe, cases, case, plate):
    result = run_check(python_exe, cases / f"{case}.gds")
    assert result.returncode == 1, result.stdout + result.stderr
    assert problems(result) == [
        f"top plate unshielded: necks of the plate at {plate} differ from those "
        f"of 3 of 4 plates"]


def test_shield_found_by_connectivity(python_exe, cases):
    # the shield is drawn, but VSS labels an island: nothing is shielded
    result = run_check(python_exe, cases / "shield_floating.gds")
    assert result.returncode == 1
    assert bare(result)[0] == pytest.approx(12.912, abs=0.005)


# ------------------------------------------------------------- cannot run ---

def test_missing_file(python_exe, tmp_path):
    result = run_check(python_exe, tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such GDS file" in result.stderr


def test_garbage_file(python_exe, tmp_path):
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(b"this is not a stream file\n" * 40)
    result = run_check(python_exe, garbage)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_no_top_label(python_exe, cases):
    result = run_check(python_exe, cases / "no_top_label.gds")
    assert result.returncode == 2
    assert "no label top on metal in cell TOP" in result.stderr
    assert "shielded" not in result.stdout


def test_unknown_top_cell(python_exe, cases):
    result = run_check(python_exe, cases / "clean.gds", top="NOT_THERE")
    assert result.returncode == 2
    assert "top cell NOT_THERE not in" in result.stderr
