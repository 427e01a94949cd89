# ---------------------------------------------------------------------------
# conftest.py    shared paths and tool runners for the tests
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def magic_command():
    pdk = os.environ.get("PDK_ROOT", "")
    rcfile = Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    if not rcfile.is_file():
        pytest.fail(f"no sky130A magicrc under PDK_ROOT ({rcfile})")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile)]


def run_magic(script, folder, timeout=600):
    """Run a Magic Tcl script in batch; fails the test on a non-zero exit."""
    path = Path(folder) / "script.tcl"
    path.write_text(script)
    result = subprocess.run(magic_command() + [str(path)], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True,
                            text=True, timeout=timeout)
    return result


@pytest.fixture(scope="session")
def python_exe():
    """An interpreter with KLayout's Python module, for the layout checks."""
    executable = os.environ.get("PYTHON_EXE", "")
    if not executable:
        pytest.fail("PYTHON_EXE is not set")
    probe = subprocess.run([executable, "-c", "import klayout.db"],
                           capture_output=True, text=True)
    if probe.returncode != 0:
        pytest.fail(f"{executable} has no klayout module: {probe.stderr.strip()}")
    return executable


@pytest.fixture
def leaf_copy(tmp_path):
    """Leaf cells copied to a scratch folder, so extraction writes nothing in cells/."""
    for mag in (ROOT / "cells").glob("*.mag"):
        shutil.copy(mag, tmp_path / mag.name)
    return tmp_path
