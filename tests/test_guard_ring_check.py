# ---------------------------------------------------------------------------
# test_guard_ring_check.py    guard ring layout check on drawn cases
# ---------------------------------------------------------------------------

import subprocess

import pytest

from conftest import ROOT

CHECK = ROOT / "checks" / "guard_ring.py"
GENERATOR = ROOT / "tests" / "cases" / "make_rings.py"


@pytest.fixture(scope="module")
def cases(python_exe, tmp_path_factory):
    folder = tmp_path_factory.mktemp("rings")
    result = subprocess.run([python_exe, str(GENERATOR), str(folder)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder


def run_check(python_exe, gds, top="TOP"):
    return subprocess.run([python_exe, str(CHECK), str(gds), top],
                          capture_output=True, text=True, timeout=120)


def open_lines(result):
    return [line for line in result.stdout.splitlines()
            if line.startswith("guard ring open:")]


# Passing layouts

@pytest.mark.parametrize("case, summary", [
    ("closed", "1 nfet gates in 1 p-tap rings, 1 pfet gates in 1 n-tap rings"),
    ("two_rings", "2 nfet gates in 2 p-tap rings, 0 pfet gates in 0 n-tap rings"),
    ("hierarchical", "1 nfet gates in 1 p-tap rings, 1 pfet gates in 1 n-tap rings"),
])
def test_closed_rings_pass(python_exe, cases, case, summary):
    result = run_check(python_exe, cases / f"{case}.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip() == f"guard ring closed: {summary}"


# Open rings

@pytest.mark.parametrize("case, kind", [
    ("segment_missing", "nfet"),
    ("gap", "nfet"),
    ("gap_ntap", "pfet"),
    ("wrong_kind", "nfet"),
])
def test_open_ring_fails(python_exe, cases, case, kind):
    result = run_check(python_exe, cases / f"{case}.gds")
    assert result.returncode == 1, result.stdout + result.stderr
    lines = open_lines(result)
    assert len(lines) == 1, result.stdout
    assert lines[0].startswith(f"guard ring open: {kind} gate at ")
    assert "guard ring closed" not in result.stdout


def test_open_ring_names_gate_and_nearest_tap(python_exe, cases):
    result = run_check(python_exe, cases / "segment_missing.gds")
    line = open_lines(result)[0]
    assert "nfet gate at (1.000, 0.500) um" in line
    assert "nearest p-tap without a hole (-1.840, -1.840) to (3.840, 2.840) um" in line


def test_ntap_gap_names_ntap(python_exe, cases):
    result = run_check(python_exe, cases / "gap_ntap.gds")
    line = open_lines(result)[0]
    assert "pfet gate at (10.000, 0.500) um" in line
    assert "nearest n-tap without a hole (7.160, -1.840) to (12.840, 2.840) um" in line


def test_wrong_kind_says_so(python_exe, cases):
    result = run_check(python_exe, cases / "wrong_kind.gds")
    assert "inside n-tap ring only" in open_lines(result)[0]


# Cannot run

def test_no_gates_is_an_error(python_exe, cases):
    result = run_check(python_exe, cases / "no_gates.gds")
    assert result.returncode == 2
    assert "no MOS gate found" in result.stderr
    assert "guard ring closed" not in result.stdout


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


def test_truncated_file(python_exe, cases, tmp_path):
    whole = (cases / "closed.gds").read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[:len(whole) // 2])
    result = run_check(python_exe, truncated)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_unknown_top_cell(python_exe, cases):
    result = run_check(python_exe, cases / "closed.gds", top="NOT_THERE")
    assert result.returncode == 2
    assert "top cell NOT_THERE not in" in result.stderr
