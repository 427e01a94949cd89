# ---------------------------------------------------------------------------
# test_sar_core_netlist.py    the core schematic joins its blocks
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT

FILES = ["netlist/sar_core.spice", "netlist/cdac.spice", "netlist/bp_row.spice",
         "cells/bp_switch.spice", "cells/top_reset.spice", "netlist/comparator.spice",
         "cells/nfet_pair.spice", "cells/pfet_pair.spice"]
PINS = ("VDD VSS VREF VCM VIN SAMPLE_TOP SAMPLE MAIN6 MAIN5 MAIN4 MAIN3 MAIN2 MAIN1 MAIN0 "
        "SUB6 SUB5 SUB4 SUB3 SUB2 SUB1 SUB0 SUBD CLK COMP").split()


def library():
    path = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        pytest.fail(f"no sky130A combined library under PDK_ROOT ({path})")
    return path


def test_schematic_list_matches_the_configuration():
    text = (ROOT / "signoff" / "sar_core.toml").read_text()
    block = text[text.index('name       = "sar_core"'):]
    listed = re.findall(r'"([^"]+\.spice)"', block[:block.index("parasitics")])
    assert listed == FILES


def test_core_pins_are_those_of_the_plan():
    text = (ROOT / "netlist" / "sar_core.spice").read_text().replace("\n+", " ")
    header = re.search(r"^\.subckt sar_core (.*)$", text, re.MULTILINE)
    assert header and header.group(1).split() == PINS


# While SAMPLE_TOP and SAMPLE are high the reset holds top at VCM; with
# MAIN low, SUB and SUBD high and SAMPLE low, the switches hold the MSB
# test word. An operating point of the whole core on the kit's models
# checks that every block is joined with its own pin count.
@pytest.mark.parametrize("sample, top", [(1.8, 0.9), (0.0, None)])
def test_operating_point_of_the_core(tmp_path, sample, top):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    levels = {"VDD": 1.8, "VREF": 1.8, "VCM": 0.9, "VIN": 0.5, "SAMPLE_TOP": 1.8,
              "SAMPLE": sample, "SUBD": 1.8, "CLK": 0.0}
    levels.update({f"MAIN{k}": 0.0 for k in range(7)})
    levels.update({f"SUB{k}": 1.8 for k in range(7)})
    lines = ["core operating point", f".lib {library()} tt"]
    lines += [f".include {ROOT / name}" for name in FILES]
    lines += [f"V{pin} {pin} 0 {value}" for pin, value in levels.items()]
    lines += ["VVSS VSS 0 0", f"Xcore {' '.join(PINS)} sar_core",
              ".control", "op", "print v(xcore.top) v(xcore.bot_sub6) v(xcore.bot_main6)",
              ".endc", ".end"]
    path = tmp_path / "core.sp"
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    output = result.stdout + result.stderr
    found = dict(re.findall(r"^(v\(xcore\.\w+\)) = ([-+0-9.eE]+)", output, re.MULTILINE))
    assert len(found) == 3, output[-2000:]
    if top is not None:
        assert float(found["v(xcore.top)"]) == pytest.approx(top, abs=0.01)
        assert float(found["v(xcore.bot_sub6)"]) == pytest.approx(0.5, abs=0.01)
    else:
        assert float(found["v(xcore.bot_sub6)"]) == pytest.approx(1.8, abs=0.01)
        assert float(found["v(xcore.bot_main6)"]) == pytest.approx(0.0, abs=0.01)
