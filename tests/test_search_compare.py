# ---------------------------------------------------------------------------
# test_search_compare.py    table of two offset decks on the same samples
# ---------------------------------------------------------------------------

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc" / "core_study"))
sys.path.insert(0, str(ROOT / "benches"))
import search_compare  # noqa: E402
from bench_output import BenchError  # noqa: E402

RUNS = ["a/tt_1v80_27c_sample_1", "a/tt_1v80_27c_sample_2", "a/ff_1v98_125c_sample_1"]


def row(offset, memory=0.001, trials=16, cpu=5.0):
    return {"offset": offset, "memory": memory, "trials": trials, "cpu": cpu}


def cells(text, corner):
    line = next(line for line in text.splitlines() if line.startswith(f"| {corner} "))
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_offset_row_figure_by_hand():
    # offsets 1 and 3 mV: mean 2, sigma 1.414, |mean| + 3 sigma 6.243
    text = search_compare.table(RUNS, [row(1.0), row(3.0), row(0.5)], [row(1.0), row(3.0), row(0.5)])
    assert cells(text, "tt_1v80_27c")[2] == "2.000 / 1.414 / 6.243"


@pytest.mark.parametrize("first, second", [(0.3, 0.01), (0.01, 0.3)])
def test_largest_change_and_greatest_memory_in_both_orders(first, second):
    before = [row(1.0, memory=first), row(2.0, memory=second), row(0.5)]
    after = [row(1.0 + first, memory=second), row(2.0 + second, memory=first), row(0.5)]
    found = cells(search_compare.table(RUNS, before, after), "tt_1v80_27c")
    assert found[4] == "0.3000"
    assert found[5] == "0.3000 / 0.3000"


def test_runs_without_an_offset_are_counted():
    before = [row(None, memory=None), row(2.0), row(0.5)]
    after = [row(1.0), row(2.5), row(0.5)]
    found = cells(search_compare.table(RUNS, before, after), "tt_1v80_27c")
    assert found[2] == "1 of 2 without"
    assert found[4] == "0.5000"


def test_trials_and_cpu_a_run():
    before = [row(1.0, trials=16, cpu=6.0), row(2.0, trials=16, cpu=4.0), row(0.5)]
    after = [row(1.0, trials=6, cpu=2.0), row(2.0, trials=9, cpu=3.0), row(0.5)]
    text = search_compare.table(RUNS, before, after)
    found = cells(text, "tt_1v80_27c")
    assert found[6] == "16.00 / 7.50 (6 to 9)"
    assert found[7] == "5.00 / 2.50"
    assert "15 before, 10 after" in text


def test_header_without_its_cells_fails(tmp_path):
    (tmp_path / "run.sp").write_text("title\n.param vdd=1.8\n")
    with pytest.raises(BenchError):
        search_compare.header(tmp_path)


def test_header_ends_at_the_cells(tmp_path):
    (tmp_path / "run.sp").write_text("title\n.temp 27\n.include cells.spice\n.param vd=0\n")
    assert search_compare.header(tmp_path) == "title\n.temp 27\n.include cells.spice\n"


def test_missing_run_fails(tmp_path):
    with pytest.raises(OSError):
        search_compare.header(tmp_path / "none")
