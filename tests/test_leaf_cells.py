# ---------------------------------------------------------------------------
# test_leaf_cells.py    tap pieces and pair cells: DRC and LVS
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, run_magic

DRC = """
select top cell
drc style drc(full)
drc check
drc catchup
puts "DRC [llength [drc listall why]]"
puts [drc listall why]
quit -noprompt
"""

# The pair cells carry no tap, so alone they break the latch-up rules
# (LU.2, LU.3) and nwell.4; the guard ring is what satisfies them, so they
# are checked inside one.
RING = """
lappend auto_path {%(tcl)s}
package require becktile
addpath {%(cells)s}
becktile::guard_ring ring {0 0 6.6 5.6} %(tap)s
load top
becktile::place_cell %(cell)s pair 0.8 0.8
becktile::place_cell ring ring 0 0
""" + DRC

ALONE = """
addpath {%(cells)s}
load %(cell)s
""" + DRC

EXTRACT = """
load %(cell)s
extract all
ext2spice lvs
ext2spice -o %(cell)s_layout.spice
quit -noprompt
"""


# Signoff's LVS refuses a cell with no device, so the tap pieces are checked
# for DRC here.
@pytest.mark.parametrize("cell", ["ptap_seg", "ptap_corner", "ntap_seg", "ntap_corner"])
def test_tap_piece_is_clean_alone(leaf_copy, cell):
    result = run_magic(ALONE % {"cells": leaf_copy, "cell": cell}, leaf_copy)
    assert result.returncode == 0, result.stderr[-2000:]
    assert re.search(r"^DRC 0$", result.stdout, re.M), result.stdout[-3000:]


@pytest.mark.parametrize("cell, tap", [("nfet_pair", "ptap"), ("pfet_pair", "ntap")])
def test_pair_is_clean_inside_a_ring(leaf_copy, cell, tap):
    script = RING % {"tcl": ROOT / "tcl", "cells": leaf_copy, "cell": cell, "tap": tap}
    result = run_magic(script, leaf_copy)
    assert result.returncode == 0, result.stderr[-2000:]
    assert re.search(r"^DRC 0$", result.stdout, re.M), result.stdout[-3000:]


@pytest.mark.parametrize("cell", ["nfet_pair", "pfet_pair"])
def test_pair_matches_its_schematic(leaf_copy, cell):
    result = run_magic(EXTRACT % {"cell": cell}, leaf_copy)
    assert result.returncode == 0, result.stderr[-2000:]
    layout = leaf_copy / f"{cell}_layout.spice"
    assert layout.is_file(), result.stdout[-2000:]

    if shutil.which("netgen") is None:
        pytest.fail("netgen is not on PATH")
    setup = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech",
                         "netgen", "sky130A_setup.tcl")
    report = leaf_copy / "lvs.out"
    subprocess.run(["netgen", "-batch", "lvs", f"{layout} {cell}",
                    f"{ROOT / 'cells' / (cell + '.spice')} {cell}", setup, str(report)],
                   cwd=leaf_copy, capture_output=True, text=True, timeout=300,
                   stdin=subprocess.DEVNULL)
    text = report.read_text()
    assert "Circuits match uniquely" in text, text[-3000:]
    devices = [line for line in layout.read_text().splitlines() if line.startswith("X")]
    assert len(devices) == 4


# ---------------------------------------------------------- switch leaves ---

# bp_switch takes its taps from the rings of the row, so it is checked in a
# row of one built by the tiler, and matched against its schematic there.
ONE_SWITCH = """
lappend auto_path {%(tcl)s}
package require becktile
addpath {%(cells)s}
becktile::switch_row one bp_switch {{bot ctl}}
load one
select top cell
drc style drc(full)
drc check
drc catchup
puts "DRC [llength [drc listall why]]"
puts [drc listall why]
foreach cell {one one_ptap one_ntap} {
    load $cell
    save $cell
}
load one
flatten one_flat
load one_flat
extract all
ext2spice lvs
ext2spice -o one_layout.spice
quit -noprompt
"""

ONE_SCHEMATIC = """
.subckt one bot ctl VREF VSS VIN sample VDD
X0 bot VREF VSS VIN ctl sample VDD bp_switch
.ends
"""


def netgen_match(folder, layout, layout_cell, schematic, cell):
    if shutil.which("netgen") is None:
        pytest.fail("netgen is not on PATH")
    setup = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech",
                         "netgen", "sky130A_setup.tcl")
    report = folder / f"{cell}_lvs.out"
    subprocess.run(["netgen", "-batch", "lvs", f"{layout} {layout_cell}",
                    f"{schematic} {cell}", setup, str(report)],
                   cwd=folder, capture_output=True, text=True, timeout=300,
                   stdin=subprocess.DEVNULL)
    return report.read_text()


def test_switch_is_clean_and_matches_in_a_row(leaf_copy):
    result = run_magic(ONE_SWITCH % {"tcl": ROOT / "tcl", "cells": leaf_copy}, leaf_copy)
    assert result.returncode == 0, result.stderr[-2000:]
    assert re.search(r"^DRC 0$", result.stdout, re.M), result.stdout[-3000:]
    schematic = leaf_copy / "one.spice"
    schematic.write_text(ONE_SCHEMATIC + (ROOT / "cells" / "bp_switch.spice").read_text())
    text = netgen_match(leaf_copy, leaf_copy / "one_layout.spice", "one_flat", schematic, "one")
    assert "Circuits match uniquely" in text, text[-3000:]


def test_switch_row_refuses_bad_entries(leaf_copy):
    script = """
lappend auto_path {%s}
package require becktile
addpath {%s}
foreach nets {{} {{bot}} {{a b c}}} {
    if {[catch {becktile::switch_row bad bp_switch $nets} message]} {
        puts "ERROR $message"
    }
}
quit -noprompt
""" % (ROOT / "tcl", leaf_copy)
    result = run_magic(script, leaf_copy)
    assert result.stdout.count("ERROR becktile::switch_row:") == 3, result.stdout[-2000:]


def test_top_reset_is_clean_and_matches_alone(leaf_copy):
    result = run_magic(ALONE % {"cells": leaf_copy, "cell": "top_reset"}, leaf_copy)
    assert result.returncode == 0, result.stderr[-2000:]
    assert re.search(r"^DRC 0$", result.stdout, re.M), result.stdout[-3000:]
    result = run_magic(EXTRACT % {"cell": "top_reset"}, leaf_copy)
    assert result.returncode == 0, result.stderr[-2000:]
    text = netgen_match(leaf_copy, leaf_copy / "top_reset_layout.spice", "top_reset",
                        ROOT / "cells" / "top_reset.spice", "top_reset")
    assert "Circuits match uniquely" in text, text[-3000:]
