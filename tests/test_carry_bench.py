# ---------------------------------------------------------------------------
# test_carry_bench.py    converted codes against the weights' codes
# ---------------------------------------------------------------------------

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sizing"))
import carry  # noqa: E402
import sar_model  # noqa: E402
from bench_output import BenchError  # noqa: E402

NETS, COUNTS = sar_model.read_weights()
VDD = 1.62


def record(codes=(127, 128), carry_code=128, weights=None, level_lsb=128.0):
    """A carry.txt: unit weights (or WEIGHTS), inputs half an LSB either
    side of LEVEL_LSB and the code bits of CODES."""
    weights = weights or dict(zip(NETS, map(float, COUNTS)))
    lsb = VDD / 256
    lines = [f"vdd = {VDD}", f"carry = {carry_code}", f"level = {level_lsb * lsb}"]
    lines += [f"w_{net} = {weights[net] * 1e-6}" for net in NETS if net != "maind"]
    for case, code in zip(carry.CASES, codes):
        lines.append(f"vin_{case} = {(level_lsb + (case - 1.5)) * lsb}")
        lines += [f"max_{case} = 1.2", f"min_{case} = 0.4"]
        lines += [f"bit_{case}{bit} = {VDD if code >> bit & 1 else 0.0}" for bit in range(8)]
    return "\n".join(lines) + "\n"


def run(tmp_path, text):
    path = tmp_path / "carry.txt"
    path.write_text(text)
    return carry.figures(carry.read(path))


def test_codes_that_the_weights_predict_give_no_error(tmp_path):
    result = run(tmp_path, record())
    assert result["carry_error_lsb"] == 0
    assert (result["predicted_1"], result["predicted_2"]) == (127, 128)
    assert result["predicted_pair"] == 1


@pytest.mark.parametrize("codes", [(126, 128), (127, 129)])
def test_one_code_off_on_either_side_is_one_lsb(tmp_path, codes):
    assert run(tmp_path, record(codes=codes))["carry_error_lsb"] == 1


def test_greater_of_two_unequal_errors_in_both_orders(tmp_path):
    assert run(tmp_path, record(codes=(125, 129)))["carry_error_lsb"] == 2
    assert run(tmp_path, record(codes=(126, 130)))["carry_error_lsb"] == 2


def test_sub6_short_moves_the_prediction(tmp_path):
    # SUB[6] of 63 units: transition 128 lies at 127/255 of VREF, 127.5
    # LSB of VREF/256, and code 127 has no width, so the input half an LSB
    # below it converts to 126
    weights = dict(zip(NETS, map(float, COUNTS)), sub6=63.0)
    level = 127 / 255 * 256
    assert level == pytest.approx(127.498, abs=1e-3)
    result = run(tmp_path, record(codes=(126, 128), weights=weights, level_lsb=level))
    assert result["carry_error_lsb"] == 0
    assert result["predicted_1"] == 126


@pytest.mark.parametrize("carry_code, pair", [(64, (63, 64)), (192, (191, 192))])
def test_other_carries(tmp_path, carry_code, pair):
    result = run(tmp_path, record(codes=pair, carry_code=carry_code, level_lsb=carry_code))
    assert result["carry_error_lsb"] == 0
    assert result["predicted_pair"] == 1


def test_unknown_carry_fails(tmp_path):
    with pytest.raises(BenchError):
        run(tmp_path, record(carry_code=100))


def test_missing_record_fails(tmp_path):
    with pytest.raises(BenchError):
        carry.read(tmp_path / "carry.txt")


def test_missing_weight_fails(tmp_path):
    text = "".join(line + "\n" for line in record().splitlines() if not line.startswith("w_sub3"))
    with pytest.raises(BenchError):
        run(tmp_path, text)


@pytest.mark.parametrize("bad", ["w_main6 = nan", "w_main6 = 1e-5x", "w_main6 = -1e-5"])
def test_garbled_weight_fails(tmp_path, bad):
    lines = [bad if line.startswith("w_main6") else line for line in record().splitlines()]
    with pytest.raises(BenchError):
        run(tmp_path, "\n".join(lines) + "\n")


def test_undecided_bit_fails(tmp_path):
    text = record().replace(f"bit_13 = {VDD}", "bit_13 = 0.8")
    assert "bit_13 = 0.8" in text
    with pytest.raises(BenchError):
        run(tmp_path, text)
