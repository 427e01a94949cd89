# ---------------------------------------------------------------------------
# test_readme_example.py    the README's tiler example, run as written
# ---------------------------------------------------------------------------

import os
import re
import subprocess

from conftest import ROOT, magic_command

SECTION = "## 2 Using the tiler"


def blocks(kind):
    text = (ROOT / "README.md").read_text()
    assert SECTION in text, "README has no tiler section"
    section = text.split(SECTION, 1)[1].split("\n## ", 1)[0]
    found = re.findall(rf"```{kind}\n(.*?)```", section, re.S)
    assert found, f"no {kind} block in the tiler section"
    return found[0]


def test_example_runs_and_prints_what_the_readme_says(tmp_path):
    script = tmp_path / "example.tcl"
    script.write_text(blocks("tcl"))
    environment = dict(os.environ, BECKTILE=str(ROOT))
    result = subprocess.run(magic_command() + [str(script)], cwd=tmp_path,
                            env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    for line in blocks("text").strip().splitlines():
        assert line in result.stdout.splitlines(), (line, result.stdout[-2000:])
    for cell in ("my_dac", "my_dac_exit", "my_ring"):
        assert (tmp_path / f"{cell}.mag").is_file()
