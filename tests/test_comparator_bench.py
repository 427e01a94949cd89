# ---------------------------------------------------------------------------
# test_comparator_bench.py    offset search on a behavioural comparator
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

from conftest import ROOT

DECK = ROOT / "benches" / "comparator.sp"

# Stand-in for the comparator, for these tests only: while CLK is high, OUT
# goes high when inp - inn exceeds VOS, and it is low otherwise. It drives
# OUT through 100 kohm, so the bench can set OUT at the operating point.
# The latch nodes part as tanh(GAIN * input), so a low GAIN leaves them in
# proportion to the input at the bench's reading and a high one saturates
# them. MEM holds OUT, sampled late in each high phase after the bench's
# reading, and moves the threshold, so the flip points after a high and
# after a low decision lie HYS apart.
STAND_IN = """
.param vdd=1.8
.subckt comparator inp inn clk out outb VDD VSS vos=0 hys=0 gain=1e5
Bsense sense 0 V = v(inp) - v(inn) - {vos} + {hys} * (v(mem) / {vdd} - 0.5)
Bdecision decision 0 V = 0.5 * {vdd} * (1 + tanh(1e5 * v(sense)))
Bout driven 0 V = 0.5 * (1 + tanh(40 * (v(clk) - {vdd} / 2))) * v(decision)
Rout driven out 100k
Boutb outb 0 V = {vdd} - v(out)
Bleft left 0 V = 0.5 * {vdd} * (1 - 0.5 * (1 + tanh(40 * (v(clk) - {vdd} / 2))) * tanh({gain} * v(sense)))
Bright right 0 V = {vdd} - v(left)
Vlate late 0 pulse(0 {vdd} 11n 0.1n 0.1n 4n 35n)
Smem out mem late 0 hold
Cmem mem 0 1p
.model hold sw vt={vdd/2} vh=0.1 ron=1k roff=1e9
.ends
"""


def run_deck(tmp_path, vos=None, stuck=False, hys=0.0, gain=1e5, timing=0, most=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lines = DECK.read_text().splitlines()
    if most is not None:
        assert lines.count("set most = 16") == 1
        lines = [f"set most = {most}" if line == "set most = 16" else line for line in lines]
    stand_in = STAND_IN
    if stuck:
        stand_in = stand_in.replace("Bout driven 0 V = ", "Bout driven 0 V = 0 * ")
        stand_in = stand_in.replace("Bleft left 0 V = ", "Bleft left 0 V = {vdd} + 0 * ")
    deck = [lines[0], stand_in] + lines[1:]
    text = "\n".join(deck) + "\n"
    if timing:
        text = text.replace("history=0 timing=0", "history=0 timing=1")
    text = text.replace("Xdut inp inn clk out outb VDD VSS comparator",
                        f"Xdut inp inn clk out outb VDD VSS comparator vos={vos or 0} hys={hys} gain={gain}")
    tmp_path.mkdir(parents=True, exist_ok=True)
    path = tmp_path / "bench.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    return result.stdout + result.stderr


def figure(output, name):
    match = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", output, re.MULTILINE)
    return float(match.group(1)) if match else None


@pytest.mark.parametrize("vos", [0.005, -0.0123, 0.0734, -0.0901, 0.099, -0.099, 0.1995, -0.1995])
def test_search_finds_a_known_offset(tmp_path, vos):
    output = run_deck(tmp_path, vos)
    assert figure(output, "offset_mv") == pytest.approx(vos * 1000, abs=0.1), output
    assert figure(output, "memory_mv") == pytest.approx(0.0, abs=0.1)


def test_decision_time_and_charge_are_printed_with_timing(tmp_path):
    output = run_deck(tmp_path, 0.002, timing=1)
    assert figure(output, "decision_ns") is not None, output
    assert figure(output, "charge_fc") is not None, output
    assert figure(output, "offset_mv") == pytest.approx(2.0, abs=0.1), output


def test_ci_form_leaves_the_timing_run_out(tmp_path):
    output = run_deck(tmp_path, 0.002)
    assert figure(output, "offset_mv") == pytest.approx(2.0, abs=0.1), output
    assert figure(output, "decision_ns") is None and figure(output, "charge_fc") is None


@pytest.mark.parametrize("vos", [0.21, -0.21, 0.2003, -0.2003])
def test_search_that_brackets_nothing_prints_no_offset(tmp_path, vos):
    output = run_deck(tmp_path, vos)
    assert figure(output, "offset_mv") is None
    assert "search bracketed nothing" in output


def test_comparator_that_never_decides_gives_no_figures(tmp_path):
    output = run_deck(tmp_path, 0.0, stuck=True, timing=1)
    assert figure(output, "offset_mv") is None
    assert figure(output, "decision_ns") is None


@pytest.mark.parametrize("hys", [0.0008, 0.0015, -0.0011])
def test_memory_is_the_distance_between_flip_points(tmp_path, hys):
    # a negative HYS puts the flip point after a high decision above the
    # one after a low decision
    output = run_deck(tmp_path, 0.0037, hys=hys, gain=2000)
    assert figure(output, "memory_mv") == pytest.approx(abs(hys) * 1000, abs=0.01), output
    assert figure(output, "offset_mv") == pytest.approx(3.7, abs=0.01)


@pytest.mark.parametrize("hys", [0.0008, 0.0015])
def test_saturated_latch_nodes_give_the_middle_of_the_bracket(tmp_path, hys):
    # each flip point lies within half the 0.2 mV bracket of five fine
    # trials
    output = run_deck(tmp_path, 0.0037, hys=hys)
    assert figure(output, "memory_mv") == pytest.approx(hys * 1000, abs=0.2001), output
    assert figure(output, "offset_mv") == pytest.approx(3.7, abs=0.1)


def test_memory_of_several_millivolts_is_measured(tmp_path):
    # the search after a low decision steps out of the first bracket
    output = run_deck(tmp_path, 0.0037, hys=0.012)
    assert figure(output, "memory_mv") == pytest.approx(12.0, abs=0.2001), output
    assert figure(output, "offset_mv") == pytest.approx(3.7, abs=0.1)


def test_second_flip_point_beyond_the_window_prints_no_offset(tmp_path):
    # flip points at 189 mV and 201 mV
    output = run_deck(tmp_path, 0.195, hys=0.012)
    assert figure(output, "offset_mv") is None
    assert figure(output, "memory_mv") is None
    assert "search bracketed nothing" in output


def test_trials_past_the_limit_print_no_offset(tmp_path):
    output = run_deck(tmp_path / "free", 0.0734)
    trials = max(figure(output, "trials_high"), figure(output, "trials_low"))
    assert trials > 2, output
    assert figure(run_deck(tmp_path / "at", 0.0734, most=int(trials)), "offset_mv") is not None
    output = run_deck(tmp_path / "under", 0.0734, most=int(trials) - 1)
    assert figure(output, "offset_mv") is None
    assert "search bracketed nothing" in output
