# ---------------------------------------------------------------------------
# test_mc_summary.py    Monte Carlo summary of linearity and offset
# ---------------------------------------------------------------------------

import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "doc" / "core_study" / "mc.py"


def write_samples(spec, linearity, offsets):
    for index, (dnl, inl, passed) in enumerate(linearity, 1):
        folder = spec / "linearity" / f"ss_1v62_m40c_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"dnl_lsb = {dnl}\ninl_lsb = {inl}\n"
                                            f"missing_codes = 0\npass = {passed}\n")
    for index, (offset, memory) in enumerate(offsets, 1):
        folder = spec / "comparator" / f"tt_1v80_27c_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"offset_mv = {offset}\nmemory_mv = {memory}\n")


def summary(spec):
    return subprocess.run([sys.executable, str(SCRIPT), str(spec), "test run"],
                          capture_output=True, text=True)


def test_yield_worst_and_offset_statistics(tmp_path):
    write_samples(tmp_path, [(0.1, 0.2, 1), (0.6, 0.3, 0), (0.2, 0.8, 0), (0.05, 0.1, 1)],
                  [(1.0, 0.001), (-1.0, 0.004), (3.0, 0.002)])
    result = summary(tmp_path)
    assert result.returncode == 0, result.stderr
    row = next(line for line in result.stdout.splitlines() if line.startswith("| ss_1v62_m40c"))
    fields = [field.strip() for field in row.split("|")[1:-1]]
    # two of four pass; worst DNL 0.6 and INL 0.8 whichever sample holds them
    assert fields[1:4] == ["4", "0.5000", "0.6000"]
    assert fields[5] == "0.8000"
    row = next(line for line in result.stdout.splitlines() if line.startswith("| tt_1v80_27c"))
    fields = [field.strip() for field in row.split("|")[1:-1]]
    # mean 1, sample sigma 2, |mean| + 3 sigma 7
    assert fields[1:5] == ["3", "1.000", "2.000", "7.000"]
    assert fields[5] == "0.0040"


@pytest.mark.parametrize("text", ["dnl_lsb = 0.1\ninl_lsb = 0.2\npass = 1\n",
                                  "dnl_lsb = 0.1\ninl_lsb = nan\nmissing_codes = 0\npass = 1\n",
                                  "dnl_lsb = x\ninl_lsb = 0.2\nmissing_codes = 0\npass = 1\n"])
def test_missing_or_garbled_figure_fails(tmp_path, text):
    write_samples(tmp_path, [(0.1, 0.2, 1)], [(1.0, 0.001)])
    (tmp_path / "linearity" / "ss_1v62_m40c_sample_1" / "command.log").write_text(text)
    assert summary(tmp_path).returncode == 1


def test_missing_log_fails(tmp_path):
    write_samples(tmp_path, [(0.1, 0.2, 1)], [(1.0, 0.001)])
    (tmp_path / "comparator" / "tt_1v80_27c_sample_1" / "run.log").unlink()
    assert summary(tmp_path).returncode == 1


def test_no_samples_fails(tmp_path):
    assert summary(tmp_path).returncode == 1
