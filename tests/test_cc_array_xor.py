# ---------------------------------------------------------------------------
# test_cc_array_xor.py    tiler output against a reference layout
# ---------------------------------------------------------------------------

import shutil
import subprocess

import pytest

from conftest import ROOT, run_magic

XOR = ROOT / "checks" / "xor.py"
REFERENCE = ROOT / "tests" / "cases" / "cc_array_reference"

# The reference was built by tests/cases/make_cc_reference.sh. Built first
# with the tiler from before cc_array was split into one procedure a step,
# it proved the split; it was built again with the 2 um unit and tracks in
# the channels (the commit is in its generated_by property), and now holds
# the layout to that.
BUILD = """
lappend auto_path {%(tcl)s}
package require becktile
addpath {%(cells)s}
becktile::cc_array cc_ref {1 2 4 8 16}
gds write cc_ref.gds
quit -noprompt
"""

LOAD = """
addpath {%(cells)s}
load cc_ref
gds write cc_ref.gds
quit -noprompt
"""

BOXES = """
import sys
import klayout.db as kdb
layout = kdb.Layout()
layout.dbu = 0.001
top = layout.create_cell("TOP")
for spec in sys.argv[2:]:
    layer, datatype, x1, y1, x2, y2 = map(int, spec.split(","))
    top.shapes(layout.layer(layer, datatype)).insert(kdb.Box(x1, y1, x2, y2))
layout.write(sys.argv[1])
"""


def run_xor(python_exe, first, second, top="cc_ref"):
    return subprocess.run([python_exe, str(XOR), str(first), str(second), top],
                          capture_output=True, text=True, timeout=300)


def boxes(python_exe, path, *specs):
    result = subprocess.run([python_exe, "-c", BOXES, str(path), *specs],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return path


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    new = tmp_path_factory.mktemp("new")
    old = tmp_path_factory.mktemp("old")
    for folder in (new, old):
        for mag in (ROOT / "cells").glob("*.mag"):
            shutil.copy(mag, folder / mag.name)
    for mag in REFERENCE.glob("*.mag"):
        shutil.copy(mag, old / mag.name)
    result = run_magic(BUILD % {"tcl": ROOT / "tcl", "cells": new}, new)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    result = run_magic(LOAD % {"cells": old}, old)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return new / "cc_ref.gds", old / "cc_ref.gds"


def test_tiler_matches_reference(python_exe, built):
    result = run_xor(python_exe, *built)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith("xor empty:"), result.stdout


# ------------------------------------------------------------- xor itself ---

def test_xor_finds_one_moved_box(python_exe, tmp_path):
    first = boxes(python_exe, tmp_path / "a.gds", "70,20,0,0,2000,400")
    second = boxes(python_exe, tmp_path / "b.gds", "70,20,0,0,2000,450")
    result = run_xor(python_exe, first, second, "TOP")
    assert result.returncode == 1, result.stdout + result.stderr
    # 2.00 um by 0.05 um of metal3 more in the second layout
    assert "layout differs on 70/20: 1 pieces, 0.1000 um2" in result.stdout


def test_xor_finds_a_layer_only_one_side_has(python_exe, tmp_path):
    first = boxes(python_exe, tmp_path / "a.gds", "70,20,0,0,1000,1000")
    second = boxes(python_exe, tmp_path / "b.gds", "70,20,0,0,1000,1000",
                   "69,20,0,0,500,500")
    for order in ((first, second), (second, first)):
        result = run_xor(python_exe, *order, "TOP")
        assert result.returncode == 1
        assert "layout differs on 69/20: 1 pieces, 0.2500 um2" in result.stdout


def test_xor_of_equal_layouts_is_empty(python_exe, tmp_path):
    # the same area drawn as one box and as two abutting boxes
    first = boxes(python_exe, tmp_path / "a.gds", "70,20,0,0,2000,400")
    second = boxes(python_exe, tmp_path / "b.gds", "70,20,0,0,1000,400",
                   "70,20,1000,0,2000,400")
    result = run_xor(python_exe, first, second, "TOP")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip() == "xor empty: 1 layers equal"


@pytest.mark.parametrize("case", ["missing", "garbled", "no_cell"])
def test_xor_cannot_run(python_exe, tmp_path, case):
    good = boxes(python_exe, tmp_path / "a.gds", "70,20,0,0,1000,1000")
    other = tmp_path / "b.gds"
    top = "TOP"
    if case == "garbled":
        other.write_bytes(b"not a stream file\n" * 20)
    elif case == "no_cell":
        other = good
        top = "ABSENT"
    result = run_xor(python_exe, good, other, top)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "xor cannot run" in result.stderr
    assert "xor empty" not in result.stdout
