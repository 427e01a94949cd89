# ---------------------------------------------------------------------------
# test_cc_array.py    tiled arrays: DRC and extracted connectivity
# ---------------------------------------------------------------------------

import re
from collections import Counter

import pytest

from conftest import ROOT, run_magic

CASES = {
    "split": [64, 32, 16, 8, 4, 2, 1, 1, 64, 32, 16, 8, 4, 2, 1, 1],
    "binary": [1, 2, 4, 8, 16],
    "odd": [3, 5, 7],
    "ragged": [2, 3, 6, 11],
    "half_split": [32, 16, 8, 4, 2, 1, 1, 32, 16, 8, 4, 2, 1, 1],
}

BUILD = """
lappend auto_path {%(tcl)s}
package require becktile
addpath {%(cells)s}
set result [becktile::cc_array %(name)s {%(weights)s}]
puts "RESULT [dict get $result rows] [dict get $result cols] [dict get $result tracks]"
select top cell
drc style drc(full)
drc check
drc catchup
puts "DRC [drc list count total]"
save %(name)s
load %(name)s_exit
save %(name)s_exit
load %(name)s
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice -o %(name)s.spice
quit -noprompt
"""


def build(folder, name, weights):
    script = BUILD % {"tcl": ROOT / "tcl", "cells": folder, "name": name,
                      "weights": " ".join(map(str, weights))}
    return run_magic(script, folder)


def devices(path):
    count = Counter()
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and "cap_mim_m3_1" in line:
            count[(fields[1], fields[2])] += 1
    return count


@pytest.mark.parametrize("case", list(CASES))
def test_array_is_clean_and_wired(leaf_copy, case):
    weights = CASES[case]
    result = build(leaf_copy, case, weights)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    rows, cols, tracks = map(int, re.search(r"RESULT (\d+) (\d+) (\d+)", result.stdout).groups())
    assert re.search(r"^DRC 0$", result.stdout, re.M), result.stdout[-3000:]

    count = devices(leaf_copy / f"{case}.spice")
    for bit, weight in enumerate(weights):
        assert count[("top", f"b{bit}")] == weight, (bit, count)
    sites = (rows + 2) * (cols + 2)
    assert count[("VSS", "VSS")] == sites - sum(weights)
    assert sum(count.values()) == sites


def test_wrong_net_count_fails(leaf_copy):
    script = """
lappend auto_path {%s}
package require becktile
addpath {%s}
if {[catch {becktile::cc_array bad {1 2 3} -nets {a b}} message]} {
    puts "ERROR $message"
}
quit -noprompt
""" % (ROOT / "tcl", leaf_copy)
    result = run_magic(script, leaf_copy)
    assert "ERROR becktile::cc_array: 2 net names for 3 weights" in result.stdout


def test_reserved_net_name_fails(leaf_copy):
    script = """
lappend auto_path {%s}
package require becktile
addpath {%s}
if {[catch {becktile::cc_array bad {1 2} -nets {a VSS}} message]} {
    puts "ERROR $message"
}
quit -noprompt
""" % (ROOT / "tcl", leaf_copy)
    result = run_magic(script, leaf_copy)
    assert "ERROR becktile::cc_array: VSS is not a bottom-plate net name" in result.stdout


def test_garbled_weights_fail(leaf_copy):
    script = """
lappend auto_path {%s}
package require becktile
addpath {%s}
foreach weights {{} {1 abc} {2 -1}} {
    if {[catch {becktile::cc_array bad $weights} message]} {
        puts "ERROR $message"
    }
}
quit -noprompt
""" % (ROOT / "tcl", leaf_copy)
    result = run_magic(script, leaf_copy)
    assert result.stdout.count("ERROR becktile::") == 3, result.stdout[-2000:]
