# ---------------------------------------------------------------------------
# test_signoff_config.py    extraction kinds of the signed-off cells
# ---------------------------------------------------------------------------

import re
import tomllib

import pytest

from conftest import ROOT

DEVICE = re.compile(r"^\s*x\S*\s.*\bsky130_fd_pr__[np]fet_", re.IGNORECASE | re.MULTILINE)


def cells():
    with open(ROOT / "signoff" / "sar_core.toml", "rb") as handle:
        return tomllib.load(handle)["cell"]


def has_transistors(cell):
    schematics = cell["schematic"]
    if isinstance(schematics, str):
        schematics = [schematics]
    return any(DEVICE.search((ROOT / path).read_text()) for path in schematics)


@pytest.mark.parametrize("cell", cells(), ids=lambda cell: cell["name"])
def test_cells_with_transistors_are_extracted_with_resistance(cell):
    expected = "rc" if has_transistors(cell) else "c"
    assert cell["parasitics"] == expected, cell["name"]


def test_the_device_pattern_finds_a_kit_transistor():
    assert DEVICE.search("XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15")
    assert not DEVICE.search("XC1 top bot sky130_fd_pr__cap_mim_m3_1 w=2 l=2")
