# ---------------------------------------------------------------------------
# test_energy_bench.py    whole-cycle energy model and the energy bench
# ---------------------------------------------------------------------------

import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sizing"))
import energy  # noqa: E402
import energy_cycle as bench  # noqa: E402
import sar_model  # noqa: E402

NETS, COUNTS = sar_model.read_weights()


# ------------------------------------------------------------------ model ---

# Plan section 2 and review W4: on an ideal array the reset period costs
# 64 (conventional) and 63.5 (split) C0 VREF^2 a conversion over all codes,
# the decisions 169.67 and 106.17, and the whole cycle saves 27.39 %.
def test_whole_cycle_of_an_ideal_array():
    conventional = energy.cycle_average(8, "conventional", 1.0, 1.0)
    split = energy.cycle_average(8, "split", 1.0, 1.0)
    assert conventional == pytest.approx((64.0, 169.66796875))
    assert split == pytest.approx((63.5, 106.16796875))
    assert 1 - sum(split) / sum(conventional) == pytest.approx(0.27389, abs=1e-4)


@pytest.mark.parametrize("mode", ["split", "conventional"])
def test_charge_solve_agrees_with_the_transition_model(mode):
    network = energy.ideal_network(COUNTS, 1.0, 11.0, 0.05)
    units, states = energy.arrays(mode, 8)
    for code in (0, 1, 85, 127, 128, 170, 254, 255):
        vin = (code + 0.5) / 256
        reset, track, decide = network.cycle(energy.core_states(mode, code, NETS), vin)
        acquisition, decisions = energy.cycle_charges(units, states(8, code), 1.0, 1.0, vin, 11.0, 0.05)
        assert track == pytest.approx(0.0, abs=1e-12)
        assert (reset, decide) == pytest.approx((acquisition, decisions), rel=1e-9), code


# The 2-bit values of the thesis from the charge solve's transitions.
def test_charge_solve_reproduces_the_two_bit_values():
    network = energy.ideal_network([1, 1, 1, 1], 1.0)        # main0, maind, sub0, subd
    def drawn(before, after):
        top = [network.floating_top(np.array(s, dtype=float), 0.0) for s in (before, after)]
        return network.drawn(network.voltages(np.array(before, float), top[0]),
                             network.voltages(np.array(after, float), top[1]), after)
    two = energy.two_bit()
    start = [0, 0, 0, 0]
    msb = [0, 0, 1, 1]
    assert drawn(start, msb) == pytest.approx(two["split_msb"])
    assert drawn(msb, [1, 0, 1, 1]) == pytest.approx(two["split_up"])
    assert drawn(msb, [0, 0, 0, 1]) == pytest.approx(two["split_down"])


# Review minor point: the conventional MSB test with bottom-plate sampling
# draws (Ca/2) VREF ((VREF - VIN) - (VREF/2 - VIN) a), Ca VREF^2/4 at
# mid-scale, with a = Ca / (Ca + Cp).
@pytest.mark.parametrize("code", [40, 128, 200])
def test_msb_test_by_hand(code):
    top = 47.0
    network = energy.ideal_network(COUNTS, 1.0, top)
    states = energy.core_states("conventional", code, NETS)
    vin = (code + 0.5) / 256
    tracked = network.voltages(np.full(16, vin), 0.5)
    q_top = (network.matrix @ tracked)[0]
    msb = np.array(states[0], dtype=float)
    after = network.voltages(msb, network.floating_top(msb, q_top))
    drawn = network.drawn(tracked, after, msb)
    ca, a = 256.0, 256.0 / (256.0 + top)
    assert drawn == pytest.approx(ca / 2 * ((1 - vin) - (0.5 - vin) * a), rel=1e-9)
    if code == 128:
        assert drawn == pytest.approx(ca / 4, rel=0.01)


def test_core_states_of_the_last_word():
    split = energy.core_states("split", 0b10110011, NETS)
    last = dict(zip(NETS, split[-1]))
    # MAIN[k] and SUB[k] at bit k+1, SUBD high, the main dummy low
    assert [last[f"main{k}"] for k in range(7)] == [1, 0, 0, 1, 1, 0, 1]
    assert [last[f"sub{k}"] for k in range(7)] == [1, 0, 0, 1, 1, 0, 1]
    assert (last["subd"], last["maind"]) == (1, 0)
    conventional = dict(zip(NETS, energy.core_states("conventional", 0b10110011, NETS)[-1]))
    # SUB and SUBD at bit 7, MAIN[k] at bit k for k >= 1, MAIN0 under test
    assert all(conventional[f"sub{k}"] == 1 for k in range(7)) and conventional["subd"] == 1
    assert [conventional[f"main{k}"] for k in range(7)] == [1, 1, 0, 0, 1, 1, 0]


def test_core_states_of_a_wrong_array_fail():
    with pytest.raises(energy.EnergyError, match="not those"):
        energy.core_states("split", 3, NETS[:-1])
    with pytest.raises(energy.EnergyError, match="nokit"):
        energy.core_states("nokit", 3, NETS)


def test_network_of_a_garbled_matrix_fails():
    with pytest.raises(energy.EnergyError, match="symmetric"):
        energy.Network(np.triu(np.ones((5, 5))))
    with pytest.raises(energy.EnergyError, match="square"):
        energy.Network(np.ones((3, 3)))


# ------------------------------------------------------------ bench post ---

def test_network_from_netlist_pieces():
    pieces = [("top__1", f"bot_{net}__2", float(count)) for net, count in zip(NETS, COUNTS)]
    pieces += [("top__1", "top__7", 5.0), ("vref", "bot_sub6__4", 2.0), ("vss__3", "top", 3.0)]
    network = bench.network(pieces, NETS)
    groups = len(NETS)
    assert network.matrix[0, 0] == pytest.approx(256 + 3)
    assert network.matrix[0, 1 + NETS.index("sub6")] == pytest.approx(-64)
    assert network.matrix[1 + NETS.index("sub6"), groups + 1] == pytest.approx(-2)


def test_network_with_a_group_not_on_top_fails():
    pieces = [("top", f"bot_{net}", 1.0) for net in NETS[1:]]
    with pytest.raises(bench.BenchError, match="no capacitance to top"):
        bench.network(pieces, NETS)


def solved():
    return bench.model_charges(energy.ideal_network(COUNTS, 10e-15, 400e-15, 0.5e-15), NETS)


def synthetic(codes, charges, vdd=1.8, supply=None, drop=None, garble=None):
    """What energy.sp would write if each part's charge were the charge
    solve's."""
    lines = ["t0 = 2e-06"]
    for code in codes:
        for mode in bench.MODES:
            tag = bench.tag(code, mode)
            reset, track, decide = charges[mode][code] * vdd
            values = {"vdd": supply or vdd, "reset": reset, "track": track, "msb": decide / 3,
                      "decide": decide, "vin": 0.0, "vcm": 0.0}
            for part, value in values.items():
                lines.append(f"{part}_{tag} = {value:.12e}")
    text = "\n".join(lines) + "\n"
    if drop:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(drop)) + "\n"
    if garble:
        text = text.replace(garble, garble.split("=")[0] + "= x")
    return text


def test_a_record_of_the_charge_solve_reproduces_its_saving(tmp_path):
    charges = solved()
    codes = [8 + 16 * i for i in range(16)]
    path = tmp_path / "energy.txt"
    path.write_text(synthetic(codes, charges))
    result = bench.figures(bench.read_record(path, codes, 1.8), codes, charges, 1.8)
    assert result["split_saving_pct"] == pytest.approx(result["split_saving_model_pct"], rel=1e-9)
    assert result["split_pj"] == pytest.approx(result["split_model_pj"], rel=1e-9)
    assert result["conventional_acquisition_pj"] + result["conventional_decisions_pj"] == \
        pytest.approx(result["conventional_pj"])
    # about 27 % on a near-ideal array, as the whole cycle's model gives
    assert 26 < result["split_saving_model_pct"] < 28


# One code per mode: each mode's figure is the solve's average scaled by
# the record's ratio to the solve at that code.
def test_one_code_scales_the_average(tmp_path):
    charges = solved()
    path = tmp_path / "energy.txt"
    path.write_text(synthetic([85], charges))
    result = bench.figures(bench.read_record(path, [85], 1.8), [85], charges, 1.8)
    assert result["split_saving_pct"] == pytest.approx(result["split_saving_model_pct"], rel=1e-9)


def test_weights_meet_the_average_in_either_order():
    totals = np.arange(256.0) + 100
    for codes in ([10, 200, 90], [200, 90, 10]):
        weights = bench.code_weights(totals, codes)
        assert weights @ totals[codes] == pytest.approx(totals.mean())
    assert bench.code_weights(totals, [10, 200, 90]).min() == pytest.approx(
        bench.code_weights(totals, [200, 90, 10]).min())


@pytest.mark.parametrize("codes", [[], [3, 3], [256], [-1]])
def test_bad_code_lists_fail(codes):
    with pytest.raises(bench.BenchError, match="not distinct codes"):
        bench.code_weights(np.ones(256), codes)


@pytest.mark.parametrize("scale, passes", [(1 + 0.99e-3, True), (1 + 1.01e-3, False),
                                           (1 - 0.99e-3, True), (1 - 1.01e-3, False)])
def test_supply_read_back_just_inside_and_past_its_tolerance(tmp_path, scale, passes):
    path = tmp_path / "energy.txt"
    path.write_text(synthetic([85], solved(), supply=1.8 * scale))
    if passes:
        bench.read_record(path, [85], 1.8)
    else:
        with pytest.raises(bench.BenchError, match="ran at"):
            bench.read_record(path, [85], 1.8)


@pytest.mark.parametrize("drop, garble, message", [
    ("decide_851", None, "no value decide_851"),
    (None, "track_850 =", "track_850 is 'x'"),
])
def test_a_missing_or_garbled_record_fails(tmp_path, drop, garble, message):
    path = tmp_path / "energy.txt"
    text = synthetic([85], solved(), drop=drop)
    if garble:
        line = next(line for line in text.splitlines() if line.startswith(garble))
        text = text.replace(line, garble + " x")
    path.write_text(text)
    with pytest.raises(bench.BenchError, match=message):
        bench.read_record(path, [85], 1.8)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no deck output"):
        bench.read_record(tmp_path / "energy.txt", [85], 1.8)


def test_command_without_a_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    assert bench.main(["--codes", "85"]) == 1


def test_piece_deck_sets_the_codes():
    deck = bench.piece_deck("/h/header.spice", "/n/cells.spice", [8, 24])
    assert "set codes = ( 8 24 )" in deck
    assert deck.splitlines()[1:3] == [".include /h/header.spice", ".include /n/cells.spice"]


def test_spread_codes():
    assert bench.spread_codes(16) == [8 + 16 * i for i in range(16)]
    assert bench.spread_codes(1) == [128]
    with pytest.raises(bench.BenchError, match="not 1 to 256"):
        bench.spread_codes(0)


@pytest.mark.parametrize("text, message", [("16.5", "not a whole number"), ("x", "not a number"),
                                           ("0", "not a whole number")])
def test_a_garbled_code_count_fails(monkeypatch, text, message):
    monkeypatch.setenv("SIGNOFF_ENERGY_CODES", text)
    with pytest.raises(bench.BenchError, match=message):
        bench.at_count("energy_codes")


def test_array_figures_by_hand():
    solve = energy.ideal_network(COUNTS, 10e-15, 0.6e-12, 0.5e-15)
    figures = bench.array_figures(solve, NETS)
    assert figures["array_pf"] == pytest.approx(2.56)
    assert figures["attenuation"] == pytest.approx(2.56 / 3.16)
    assert figures["msb_top_pf"] == pytest.approx(1.28)
    assert figures["msb_still_pf"] == pytest.approx(128 * 0.5e-3)
    assert figures["msb_main_pf"] == pytest.approx(0.0)
