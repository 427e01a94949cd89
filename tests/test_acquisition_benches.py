# ---------------------------------------------------------------------------
# test_acquisition_benches.py    track, hold and alternate post scripts
# ---------------------------------------------------------------------------

import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sizing"))
import alternate  # noqa: E402
import bench_output  # noqa: E402
import hold  # noqa: E402
import sar_model  # noqa: E402
import track  # noqa: E402

VDD = 1.62
ATTENUATION = 0.85
LSB_TOP = VDD / 256 * ATTENUATION
OVERSHOOT_LIMIT = 0.3
ERROR_LIMIT = 0.25
DROOP_LIMIT = 0.25
SHIFT_LIMIT = 0.5


def write(folder, name, values):
    path = folder / f"{name}.txt"
    path.write_text("".join(f"{key} = {value}\n" for key, value in values.items()))
    return path


def run_post(folder, name):
    return subprocess.run([sys.executable, str(ROOT / "benches" / f"{name}.py")],
                          env={"SIGNOFF_DIR": str(folder), "PATH": ""},
                          capture_output=True, text=True, timeout=60)


def printed(output, name):
    for line in output.splitlines():
        key, _, value = line.partition(" = ")
        if key == name:
            return float(value)
    return None


# ------------------------------------------------------------------ track ---

def track_values(highest=1.5, lowest=0.1, errors=None):
    """Sixteen runs inside the rails, with top readings apart by ERRORS
    (LSB at top, one per case) between 10 us and 100 us of tracking."""
    errors = errors or [0.0] * track.CASES
    values = {"vdd": VDD, "attenuation": ATTENUATION,
              "midscale_step": ATTENUATION * VDD * 127 / 256}
    for case in range(1, track.CASES + 1):
        values[f"top_{2 * case - 1}"] = 0.8 + errors[case - 1] * LSB_TOP
        values[f"top_{2 * case}"] = 0.8
        for run in (2 * case - 1, 2 * case):
            values[f"max_{run}"] = 1.2
            values[f"min_{run}"] = 0.3
    values["max_5"] = highest
    values["min_12"] = lowest
    return values


@pytest.mark.parametrize("excess, fails", [(0.299, False), (0.301, True)])
def test_track_overshoot_just_either_side_of_the_limit(tmp_path, excess, fails):
    write(tmp_path, "track", track_values(highest=VDD + excess))
    result = run_post(tmp_path, "track")
    assert result.returncode == 0, result.stderr
    assert (printed(result.stdout, "overshoot_v") > OVERSHOOT_LIMIT) == fails
    assert printed(result.stdout, "overshoot_v") == pytest.approx(excess, abs=1e-9)


@pytest.mark.parametrize("excess, fails", [(0.299, False), (0.301, True)])
def test_track_undershoot_just_either_side_of_the_limit(tmp_path, excess, fails):
    result = track.figures(track_values(lowest=-excess))
    assert (result["undershoot_v"] > OVERSHOOT_LIMIT) == fails
    assert result["undershoot_v"] == pytest.approx(excess, abs=1e-9)


def test_track_inside_the_rails_is_zero():
    result = track.figures(track_values())
    assert result["overshoot_v"] == 0.0 and result["undershoot_v"] == 0.0


@pytest.mark.parametrize("first, second", [(0.2, 0.25), (0.25, 0.2)])
def test_track_takes_the_greater_excursion_in_either_order(first, second):
    values = track_values()
    values["max_1"], values["max_16"] = VDD + first, VDD + second
    values["min_2"], values["min_15"] = -first, -second
    result = track.figures(values)
    assert result["overshoot_v"] == pytest.approx(0.25)
    assert result["undershoot_v"] == pytest.approx(0.25)


@pytest.mark.parametrize("error, fails", [(0.249, False), (0.251, True)])
def test_track_error_just_either_side_of_the_limit(error, fails):
    errors = [0.01] * track.CASES
    errors[3] = error
    result = track.figures(track_values(errors=errors))
    assert result["track_error_lsb"] == pytest.approx(error, rel=1e-6)
    assert (result["track_error_lsb"] > ERROR_LIMIT) == fails
    assert result["track_error_case"] == 4


@pytest.mark.parametrize("errors, case", [([0.2] + [0.0] * 6 + [0.1], 1),
                                          ([0.1] + [0.0] * 6 + [-0.2], 8)])
def test_track_error_takes_the_worst_case_in_either_order(errors, case):
    result = track.figures(track_values(errors=errors))
    assert result["track_error_lsb"] == pytest.approx(0.2, rel=1e-6)
    assert result["track_error_case"] == case


def test_track_midscale_step_ratio_is_one_for_the_ideal_step():
    assert track.figures(track_values())["midscale_step_ratio"] == pytest.approx(1.0)


# ------------------------------------------------------------------- hold ---

def hold_values(first=0.0, second=0.0):
    """Changes of top by FIRST and SECOND LSB at top in the two cases,
    with the charge into VCM that gives the same change by hand."""
    c_top = 2.5e-12
    values = {"vdd": VDD, "attenuation": ATTENUATION, "c_top": c_top}
    for case, change in ((1, first), (2, second)):
        values[f"start_{case}"] = 1.5 if case == 1 else 0.1
        values[f"end_{case}"] = values[f"start_{case}"] + change * LSB_TOP
        values[f"q_vcm_{case}"] = -change * LSB_TOP * c_top
    return values


@pytest.mark.parametrize("droop, fails", [(0.249, False), (0.251, True)])
def test_hold_droop_just_either_side_of_the_limit(tmp_path, droop, fails):
    write(tmp_path, "hold", hold_values(-droop, 0.1))
    result = run_post(tmp_path, "hold")
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout, "droop_lsb") == pytest.approx(droop, rel=1e-6)
    assert (printed(result.stdout, "droop_lsb") > DROOP_LIMIT) == fails


@pytest.mark.parametrize("first, second, case", [(-0.2, 0.1, 1), (0.1, 0.2, 2)])
def test_hold_takes_the_greater_droop_in_either_order(first, second, case):
    result = hold.figures(hold_values(first, second))
    assert result["droop_lsb"] == pytest.approx(0.2, rel=1e-6)
    assert result["droop_case"] == case


def test_hold_hand_estimate_follows_the_charge_into_vcm():
    result = hold.figures(hold_values(-0.2, 0.1))
    assert result["droop_hand_lsb"] == pytest.approx(-0.2, rel=1e-6)
    assert result["droop_signed_lsb"] == pytest.approx(-0.2, rel=1e-6)


# -------------------------------------------------------------- alternate ---

def alternate_values(codes=(2, 2, 253, 253), excursions=(0.0, 0.0, 0.0, 0.0)):
    values = {"vdd": VDD}
    for case, code, excursion in zip(range(1, 5), codes, excursions):
        # odd cases go above VDD, even ones below VSS
        values[f"max_{case}"] = VDD + excursion if excursion and case % 2 else VDD - 0.05
        values[f"min_{case}"] = -excursion if excursion and not case % 2 else 0.05
        for bit in range(8):
            values[f"bit_{case}{bit}"] = VDD if code >> bit & 1 else 0.0
    return values


def test_alternate_equal_codes_shift_nothing(tmp_path):
    write(tmp_path, "alternate", alternate_values())
    result = run_post(tmp_path, "alternate")
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout, "code_shift_lsb") == 0.0
    assert printed(result.stdout, "code_1") == 2 and printed(result.stdout, "code_3") == 253


@pytest.mark.parametrize("codes", [(2, 3, 253, 253), (2, 2, 252, 253), (3, 2, 253, 253)])
def test_alternate_one_code_apart_misses_the_row(codes):
    result = alternate.figures(alternate_values(codes))
    assert result["code_shift_lsb"] == 1.0
    assert result["code_shift_lsb"] > SHIFT_LIMIT


@pytest.mark.parametrize("codes", [(2, 5, 253, 252), (2, 1, 253, 250)])
def test_alternate_takes_the_greater_shift_in_either_pair(codes):
    expected = max(abs(codes[0] - codes[1]), abs(codes[2] - codes[3]))
    assert alternate.figures(alternate_values(codes))["code_shift_lsb"] == expected


@pytest.mark.parametrize("excess, fails", [(0.299, False), (0.301, True)])
def test_alternate_excursion_just_either_side_of_the_limit(excess, fails):
    for excursions in ((excess, 0.1, 0.0, 0.0), (0.0, 0.1, 0.0, excess)):
        result = alternate.figures(alternate_values(excursions=excursions))
        assert result["excursion_v"] == pytest.approx(excess, abs=1e-9)
        assert (result["excursion_v"] > OVERSHOOT_LIMIT) == fails


def test_alternate_undecided_bit_fails():
    values = alternate_values()
    values["bit_35"] = VDD / 2
    with pytest.raises(bench_output.BenchError, match="case 3: code bit 5"):
        alternate.figures(values)


# ----------------------------------------------------- garbled deck output ---

@pytest.mark.parametrize("name, values", [("track", track_values()), ("hold", hold_values()),
                                          ("alternate", alternate_values())])
@pytest.mark.parametrize("damage", ["missing file", "empty", "garbled", "nan", "missing value",
                                    "unknown name", "twice"])
def test_damaged_output_fails(tmp_path, name, values, damage):
    path = write(tmp_path, name, values)
    text = path.read_text()
    first = text.splitlines()[1]
    if damage == "missing file":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    elif damage == "garbled":
        path.write_text(text.replace(first, first.replace(" = ", " ")))
    elif damage == "nan":
        path.write_text(text.replace(first, first.split(" = ")[0] + " = nan"))
    elif damage == "missing value":
        path.write_text(text.replace(first + "\n", ""))
    elif damage == "unknown name":
        path.write_text(text + "stray = 1\n")
    elif damage == "twice":
        path.write_text(text + first + "\n")
    result = run_post(tmp_path, name)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith(f"{name}: ")


def test_attenuation_above_one_fails(tmp_path):
    values = track_values()
    values["attenuation"] = 1.01
    with pytest.raises(bench_output.BenchError, match="exceeds 1"):
        track.read(write(tmp_path, "track", values))


# ------------------------------------------------ checks on recorded runs ---
# Outputs of `signoff sim signoff/sar_core.toml BENCH --schematic` copied
# unchanged from the run folders into tests/cases.

CASES = ROOT / "tests" / "cases"


def test_recorded_midscale_step_is_half_of_vref_times_the_attenuation():
    # code 0's last word to midscale raises 127 of 256 units by VREF; the
    # reset, turning on at the same edge, takes a little of the step at
    # ss_1v62_m40c, where it is slowest
    values = track.read(CASES / "track_ss_1v62_m40c.txt")
    hand = values["attenuation"] * values["vdd"] * 127 / 256
    assert values["midscale_step"] == pytest.approx(hand, rel=0.10)


def test_recorded_droop_follows_the_charge_through_the_off_reset():
    # droop against the charge from VCM over the capacitance of top; the
    # junctions of top leak beside the reset, so the bench's droop is the
    # larger, but a factor of 2 or a wrong sign would show
    result = hold.figures(hold.read(CASES / "hold_ff_1v98_125c.txt"))
    assert result["droop_signed_lsb"] / result["droop_hand_lsb"] == pytest.approx(1.0, abs=0.35)


def loop_codes():
    nets, counts = sar_model.read_weights()
    low, high = sar_model.convert([2.5 / 256, 253.5 / 256], counts, nets)
    return {1: low, 2: low, 3: high, 4: high}


def test_recorded_codes_at_ss_1v62_m40c_are_the_behavioural_loops():
    result = alternate.figures(alternate.read(CASES / "alternate_ss_1v62_m40c.txt"))
    assert {case: int(result[f"code_{case}"]) for case in range(1, 5)} == loop_codes()


@pytest.mark.xfail(strict=True, reason="listed miss: at tt_1v80_27c the transistor-level core "
                   "converts 253.5 LSB to 254 after either history, where the behavioural loop "
                   "gives 253; the cause is not found yet")
def test_recorded_codes_at_tt_1v80_27c_are_the_behavioural_loops():
    result = alternate.figures(alternate.read(CASES / "alternate_tt_1v80_27c.txt"))
    assert {case: int(result[f"code_{case}"]) for case in range(1, 5)} == loop_codes()


def test_extracted_core_converts_the_loops_codes_with_the_small_shunt():
    # alternate.sp on the extracted core at tt_1v80_27c with rshunt=1e15
    result = alternate.figures(alternate.read(CASES / "alternate_extracted_tt_1v80_27c.txt"))
    assert {case: int(result[f"code_{case}"]) for case in range(1, 5)} == loop_codes()


def test_extracted_core_read_one_code_high_with_the_large_shunt():
    # the same run with rshunt=1e12, from the clean-clone CI run of commit
    # d1ea515: the shunts on the ~400 pieces of top drew charge from it
    result = alternate.figures(alternate.read(CASES / "alternate_extracted_shunt_1e12_tt_1v80_27c.txt"))
    codes = loop_codes()
    assert {case: int(result[f"code_{case}"]) for case in range(1, 5)} == \
        {case: code + 1 for case, code in codes.items()}
