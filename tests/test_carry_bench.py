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
UNITS = dict(zip(NETS, (count * 1e-14 for count in COUNTS)))


def record(codes=(127, 128), carry_code=128, level_lsb=128.0):
    """A carry.txt: inputs half an LSB either side of LEVEL_LSB and the
    code bits of CODES."""
    lsb = VDD / 256
    lines = [f"vdd = {VDD}", f"carry = {carry_code}", f"level = {level_lsb * lsb}"]
    for case, code in zip(carry.CASES, codes):
        lines.append(f"vin_{case} = {(level_lsb + (case - 1.5)) * lsb}")
        lines += [f"max_{case} = 1.2", f"min_{case} = 0.4"]
        lines += [f"bit_{case}{bit} = {VDD if code >> bit & 1 else 0.0}" for bit in range(8)]
    return "\n".join(lines) + "\n"


def run(tmp_path, text, weights=None):
    path = tmp_path / "carry.txt"
    path.write_text(text)
    return carry.figures(carry.read(path), weights or UNITS, NETS)


# ------------------------------------------------------------ prediction ---

def test_ideal_array_puts_each_carry_on_its_code():
    for code in carry.CARRIES:
        assert carry.level(UNITS, NETS, code) * 256 == pytest.approx(code, abs=1e-9)


def test_sub6_short_by_a_unit_moves_the_128_level_by_hand():
    # SUB[6] of 63 units: the MSB test holds SUB and SUBD high, 128 of 255
    # units less the missing one, so the transition into 128 lies at
    # 127/255 of VREF, 127.498 LSB
    weights = dict(UNITS, sub6=63e-14)
    assert carry.level(weights, NETS, 128) * 256 == pytest.approx(127 / 255 * 256, abs=1e-9)
    assert 127 / 255 * 256 == pytest.approx(127.498, abs=1e-3)


def test_main_dummy_enters_the_prediction():
    # the main dummy, tied low, only loads top: doubled, 257 units in all
    weights = dict(UNITS, maind=2e-14)
    assert carry.level(weights, NETS, 128) * 256 == pytest.approx(128 / 257 * 256, abs=1e-9)


def test_unknown_carry_fails():
    with pytest.raises(BenchError):
        carry.level(UNITS, NETS, 100)


def test_small_signal_weights_weigh_the_main_dummy_as_the_sub_dummy():
    values = {f"w_{net}": UNITS[net] * 1e8 for net in NETS if net != "maind"}
    values["w_subd"] = 1.3e-6
    weights = carry.small_signal_weights(values, NETS)
    assert weights["maind"] == weights["subd"] == 1.3e-6
    assert weights["main6"] == values["w_main6"]


# ---------------------------------------------------------------- figures ---

def test_codes_that_the_weights_predict_give_no_error(tmp_path):
    result = run(tmp_path, record())
    assert result["carry_error_lsb"] == 0
    assert (result["predicted_1"], result["predicted_2"]) == (127, 128)
    assert result["predicted_pair"] == 1
    assert result["level_lsb"] == pytest.approx(128.0)


@pytest.mark.parametrize("codes", [(126, 128), (127, 129)])
def test_one_code_off_on_either_side_is_one_lsb(tmp_path, codes):
    assert run(tmp_path, record(codes=codes))["carry_error_lsb"] == 1


def test_greater_of_two_unequal_errors_in_both_orders(tmp_path):
    assert run(tmp_path, record(codes=(125, 129)))["carry_error_lsb"] == 2
    assert run(tmp_path, record(codes=(126, 130)))["carry_error_lsb"] == 2


def test_sub6_short_moves_the_predicted_codes(tmp_path):
    # code 127 has no width, so the input half an LSB below the level
    # converts to 126
    weights = dict(UNITS, sub6=63e-14)
    level = carry.level(weights, NETS, 128) * 256
    result = run(tmp_path, record(codes=(126, 128), level_lsb=level), weights)
    assert result["carry_error_lsb"] == 0
    assert result["predicted_1"] == 126
    assert result["predicted_pair"] == 0


@pytest.mark.parametrize("carry_code, pair", [(64, (63, 64)), (192, (191, 192))])
def test_other_carries(tmp_path, carry_code, pair):
    result = run(tmp_path, record(codes=pair, carry_code=carry_code, level_lsb=carry_code))
    assert result["carry_error_lsb"] == 0
    assert result["predicted_pair"] == 1


def test_unknown_carry_in_the_record_fails(tmp_path):
    with pytest.raises(BenchError):
        run(tmp_path, record(carry_code=100))


def test_missing_record_fails(tmp_path):
    with pytest.raises(BenchError):
        carry.read(tmp_path / "carry.txt")


def test_missing_input_fails(tmp_path):
    text = "".join(line + "\n" for line in record().splitlines() if not line.startswith("vin_2"))
    with pytest.raises(BenchError):
        run(tmp_path, text)


@pytest.mark.parametrize("bad", ["level = nan", "level = 0.8x", "level = -0.8"])
def test_garbled_level_fails(tmp_path, bad):
    lines = [bad if line.startswith("level") else line for line in record().splitlines()]
    with pytest.raises(BenchError):
        run(tmp_path, "\n".join(lines) + "\n")


def test_undecided_bit_fails(tmp_path):
    text = record().replace(f"bit_13 = {VDD}", "bit_13 = 0.8")
    assert "bit_13 = 0.8" in text
    with pytest.raises(BenchError):
        run(tmp_path, text)


# ------------------------------------------------------------------- deck ---

def test_deck_takes_the_carry_and_level():
    text = carry.conversion_deck("header.spice", "cells.spice", 192, 1.2146)
    assert ".param carry=192 level=1.214600000e+00 thand=3u" in text.splitlines()
    assert ".include header.spice" in text and ".include cells.spice" in text
    assert "$ROOT" not in text


def test_deck_without_its_parameter_line_fails(tmp_path, monkeypatch):
    deck = tmp_path / "carry.sp"
    deck.write_text(carry.DECK.read_text().replace(".param carry=128 level=0.81 thand=3u", ".param carry=128"))
    monkeypatch.setattr(carry, "DECK", deck)
    with pytest.raises(BenchError):
        carry.conversion_deck("header.spice", "cells.spice", 128, 0.81)


@pytest.mark.parametrize("name, default, allowed, text, expected", [
    ("carry", 128, carry.CARRIES, None, 128),
    ("carry", 128, carry.CARRIES, "64", 64),
    ("carry", 128, carry.CARRIES, "192.0", 192),
    ("cross_check", 0, (0, 1), None, 0),
    ("cross_check", 0, (0, 1), "1", 1),
    ("cross_check", 0, (0, 1), "0.0", 0),
])
def test_parameter(monkeypatch, name, default, allowed, text, expected):
    if text is None:
        monkeypatch.delenv(f"SIGNOFF_{name.upper()}", raising=False)
    else:
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", text)
    assert carry.parameter(name, default, allowed) == expected


@pytest.mark.parametrize("name, default, allowed, text", [
    ("carry", 128, carry.CARRIES, "100"),
    ("carry", 128, carry.CARRIES, "128x"),
    ("carry", 128, carry.CARRIES, "nan"),
    ("cross_check", 0, (0, 1), "2"),
])
def test_bad_parameter_fails(monkeypatch, name, default, allowed, text):
    monkeypatch.setenv(f"SIGNOFF_{name.upper()}", text)
    with pytest.raises(BenchError):
        carry.parameter(name, default, allowed)


# ------------------------------------------------------------ cross-check ---

def small_signal_log(monkeypatch, tmp_path, text):
    """carry.small_signal with ngspice replaced by a log of TEXT."""
    def fake_run(folder, name, deck):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.log").write_text(text)
        return folder
    monkeypatch.setattr(carry, "run_ngspice", fake_run)
    return carry.small_signal(tmp_path, "header.spice", "cells.spice", NETS)


def printed(values):
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def test_small_signal_log_gives_the_weights(monkeypatch, tmp_path):
    values = {f"w_{net}": UNITS[net] * 1e8 for net in NETS if net != "maind"}
    weights = small_signal_log(monkeypatch, tmp_path, "Note: a line ngspice prints\n" + printed(values))
    assert carry.level(weights, NETS, 128) * 256 == pytest.approx(128.0, abs=1e-9)


def test_small_signal_log_without_a_group_fails(monkeypatch, tmp_path):
    values = {f"w_{net}": UNITS[net] * 1e8 for net in NETS if net not in ("maind", "sub3")}
    with pytest.raises(BenchError):
        small_signal_log(monkeypatch, tmp_path, printed(values))


@pytest.mark.parametrize("bad", ["1e-6x", "-1e-6", "0"])
def test_small_signal_log_with_a_bad_weight_fails(monkeypatch, tmp_path, bad):
    values = {f"w_{net}": UNITS[net] * 1e8 for net in NETS if net != "maind"}
    values["w_main2"] = bad
    with pytest.raises(BenchError):
        small_signal_log(monkeypatch, tmp_path, printed(values))
