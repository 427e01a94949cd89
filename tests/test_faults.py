# ---------------------------------------------------------------------------
# test_faults.py    the planted test bugs still apply to the tree
# ---------------------------------------------------------------------------

import subprocess

import pytest

from conftest import ROOT

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_patch_says_what_it_is_and_applies(patch):
    assert patch.read_text().startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_every_patch_has_a_fault_entry():
    config = (ROOT / "signoff" / "sar_core.toml").read_text()
    for patch in PATCHES:
        assert f'patch   = "tests/faults/{patch.name}"' in config or \
            f'patch = "tests/faults/{patch.name}"' in config, patch.name
