# ---------------------------------------------------------------------------
# test_comparator_layout.py    ring check on the built comparator
# ---------------------------------------------------------------------------

import os
import re
import subprocess

import pytest

from conftest import ROOT

GDS = ROOT / "build" / "gds" / "comparator.gds"


def schematic_pairs():
    count = {"nfet_pair": 0, "pfet_pair": 0}
    for line in (ROOT / "netlist" / "comparator.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and fields[-1] in count:
            count[fields[-1]] += 1
    return count


# Each pair cell holds two fingers and two dummies, so the check must find
# four gates of its kind for every pair cell of the schematic.
def test_every_gate_of_the_schematic_is_ringed():
    executable = os.environ.get("PYTHON_EXE", "")
    if not executable:
        pytest.fail("PYTHON_EXE is not set")
    if not GDS.is_file():
        pytest.fail(f"{GDS} is not built (run make layout)")
    result = subprocess.run([executable, str(ROOT / "checks" / "guard_ring.py"),
                             str(GDS), "comparator"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.search(r"guard ring closed: (\d+) nfet gates in (\d+) p-tap rings, "
                      r"(\d+) pfet gates in (\d+) n-tap rings", result.stdout)
    assert found, result.stdout
    nfet, ptap, pfet, ntap = map(int, found.groups())
    pairs = schematic_pairs()
    assert (nfet, pfet) == (4 * pairs["nfet_pair"], 4 * pairs["pfet_pair"])
    assert (ptap, ntap) == (1, 1)
