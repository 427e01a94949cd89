# ---------------------------------------------------------------------------
# test_fft_bench.py    the coherent FFT's figures, record and pieces
# ---------------------------------------------------------------------------

import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import fft  # noqa: E402
import fft_model  # noqa: E402
import sar_model  # noqa: E402

SCRIPT = ROOT / "benches" / "fft.py"
BIG, BIG_CYCLES = 4096, 1021


def quantise(values):
    """An ideal 8-bit quantiser of inputs in LSB, 0 to 256."""
    return np.clip(np.floor(values), 0, 255).astype(int)


def sine(points, cycles, amplitude, phase=0.3):
    return 128 + amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points + phase)


# 6.02 x 8 + 1.76 = 49.92 dB for a full-scale sine on an ideal quantiser.
def test_ideal_quantiser_gives_eight_bits():
    result = fft.figures(quantise(sine(BIG, BIG_CYCLES, 127.999)), BIG, BIG_CYCLES)
    assert result["sndr_db"] == pytest.approx(6.02 * 8 + 1.76, abs=0.2)
    assert result["enob"] == pytest.approx(8.0, abs=0.05)
    assert result["signal_dbfs"] == pytest.approx(0.0, abs=0.01)


# 64 points hold few quantisation errors, so the ideal record's ENOB is
# known only to about a tenth of a bit; the sine of the bench reads 8.10.
def test_ideal_quantiser_at_the_bench_record():
    result = fft.figures(quantise(256 * fft_model.sine()), fft.POINTS, fft.CYCLES)
    assert result["enob"] == pytest.approx(8.0, abs=0.15)
    assert result["signal_dbfs"] == pytest.approx(-0.5, abs=0.05)


# Listed misses: the 8-bit record's own quantisation error falls in the
# harmonic bins, so a harmonic near -45 dBc reads 45.14 dB and a third
# harmonic at -40 dBc beside a second at -50 dBc reads 39.88 dB; the 0.1 dB
# bar holds only for spurs well above that error.
QUANTISATION_MISS = pytest.mark.xfail(strict=True, reason="listed miss: the quantisation error of "
                                      "the 8-bit record moves a spur at -40 to -45 dBc by over 0.1 dB")


@pytest.mark.parametrize("harmonic_dbc", [-30.0, pytest.param(-45.0, marks=QUANTISATION_MISS)])
def test_one_harmonic_sets_the_sfdr(harmonic_dbc):
    amplitude = 120.0
    size = amplitude * 10 ** (harmonic_dbc / 20)
    theta = 2 * np.pi * BIG_CYCLES * np.arange(BIG) / BIG + 0.3
    codes = quantise(128 + amplitude * np.sin(theta) + size * np.sin(3 * theta))
    result = fft.figures(codes, BIG, BIG_CYCLES)
    assert result["sfdr_db"] == pytest.approx(-harmonic_dbc, abs=0.1)
    assert result["spur_bin"] == (3 * BIG_CYCLES) % BIG if (3 * BIG_CYCLES) % BIG < BIG // 2 \
        else BIG - (3 * BIG_CYCLES) % BIG


# A larger spur must win over a smaller one whichever bin holds it.
@pytest.mark.parametrize("second, third", [(-40.0, -50.0), pytest.param(-50.0, -40.0, marks=QUANTISATION_MISS),
                                           (-30.0, -36.0), (-36.0, -30.0)])
def test_the_greater_spur_sets_the_sfdr(second, third):
    theta = 2 * np.pi * BIG_CYCLES * np.arange(BIG) / BIG + 0.3
    codes = quantise(128 + 120 * np.sin(theta) + 120 * 10 ** (second / 20) * np.sin(2 * theta)
                     + 120 * 10 ** (third / 20) * np.sin(3 * theta))
    assert fft.figures(codes, BIG, BIG_CYCLES)["sfdr_db"] == pytest.approx(-max(second, third), abs=0.1)


def test_a_record_that_is_not_coherent_fails():
    codes = quantise(sine(64, 7.3, 120))
    with pytest.raises(fft.BenchError, match="not coherent"):
        fft.figures(codes, 64, 7)


@pytest.mark.parametrize("points, cycles", [(64, 8), (64, 32), (64, 0), (8, 3)])
def test_a_cycle_count_not_prime_to_the_points_fails(points, cycles):
    with pytest.raises(fft.BenchError, match="not a coherent record"):
        fft.figures(quantise(sine(points, 3, 100)), points, cycles)


def test_a_record_of_the_wrong_length_fails():
    with pytest.raises(fft.BenchError, match="63 codes, not 64"):
        fft.figures(quantise(sine(64, 29, 120))[:63], 64, 29)


@pytest.mark.parametrize("bad", [256, -1, 12.5, float("nan")])
def test_a_code_out_of_range_fails(bad):
    codes = quantise(sine(64, 29, 120)).astype(float)
    codes[5] = bad
    with pytest.raises(fft.BenchError, match="whole number"):
        fft.figures(codes, 64, 29)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


def test_command_reads_a_code_file(tmp_path):
    path = tmp_path / "codes.txt"
    fft.write_codes(path, quantise(256 * fft_model.sine()))
    result = run("--codes", str(path))
    assert result.returncode == 0, result.stderr
    assert "enob = 8.10" in result.stdout


@pytest.mark.parametrize("body, message", [
    (None, "no deck output"),
    ("code_0 = 12\n", "no value code_1"),
    ("".join(f"code_{i} = 100\n" for i in range(64)).replace("code_9 = 100", "code_9 = x"), "code_9 is 'x'"),
    ("".join(f"code_{i} = 100\n" for i in range(64)) + "stray line\n", "unparsed line"),
])
def test_a_missing_or_garbled_code_file_fails(tmp_path, body, message):
    path = tmp_path / "codes.txt"
    if body is not None:
        path.write_text(body)
    result = run("--codes", str(path))
    assert result.returncode == 1
    assert message in result.stderr
    assert "enob" not in result.stdout


# ------------------------------------------------------------------ pieces ---

def test_pieces_cover_every_sample_once_each_after_its_predecessor():
    plan = fft.pieces(64, 8)
    assert plan[0] == (63, 8)
    covered = sorted((first + n) % 64 for first, count in plan for n in range(1, count + 1))
    assert covered == list(range(64))


def test_pieces_that_do_not_divide_the_record_fail():
    with pytest.raises(fft.BenchError, match="do not divide"):
        fft.pieces(64, 7)


def test_piece_deck_sets_the_parameters():
    deck = fft.piece_deck("/h/header.spice", "/n/cells.spice", 15, 8, 64, 29)
    lines = deck.splitlines()
    assert lines[0].startswith("fft:")
    assert lines[1:3] == [".include /h/header.spice", ".include /n/cells.spice"]
    assert ".param first=15 count=8 points=64 cycles=29 amplitude_dbfs=-0.5" in lines
    assert "$ROOT" not in deck


def record_text(codes, vdd=1.8, undecided=None):
    lines = [f"vdd = {vdd}"]
    for n, code in enumerate(codes):
        for k in range(8):
            level = vdd * ((code >> k) & 1)
            if undecided == (n, k):
                level = vdd / 2
            lines.append(f"bit_{10 * n + k} = {level}")
    return "\n".join(lines) + "\n"


def test_piece_codes_decode_the_bits(tmp_path):
    (tmp_path / "fft.txt").write_text(record_text([5, 200, 128]))
    assert fft.piece_codes(tmp_path, 2) == [5, 200, 128]


def test_an_undecided_bit_fails(tmp_path):
    (tmp_path / "fft.txt").write_text(record_text([5, 200, 128], undecided=(1, 3)))
    with pytest.raises(fft.BenchError, match="conversion 1: code3"):
        fft.piece_codes(tmp_path, 2)


# --------------------------------------------------------------- the model ---

# The loop decides 1 only above a level, so an input on a transition (the
# record's first sample lies on 127/128) takes the lower code.
def test_model_of_the_ideal_array_matches_the_ideal_quantiser():
    nets, counts = sar_model.read_weights()
    codes = sar_model.convert(fft_model.sine(), np.array(counts, dtype=float), nets)
    expected = np.clip(np.ceil(256 * fft_model.sine()) - 1, 0, 255)
    assert list(codes) == list(expected)


def test_model_noise_lowers_the_enob():
    nets, counts = sar_model.read_weights()
    groups = np.array(counts, dtype=float)
    clean = fft.figures(sar_model.convert(fft_model.sine(), groups, nets), 64, 29)["enob"]
    noisy = fft.figures(sar_model.convert(fft_model.sine(), groups, nets, noise=1.0 / 256), 64, 29)["enob"]
    assert noisy < clean - 0.1


def test_model_knows_no_other_corner():
    with pytest.raises(fft.BenchError, match="nokit_corner"):
        fft_model.corner_figures("nokit_corner")


def test_bench_sine_is_coherent_and_half_a_decibel_down():
    values = fft_model.sine()
    assert values.size == 64 and math.gcd(64, fft.CYCLES) == 1
    assert 20 * math.log10((values.max() - 0.5) * 2) == pytest.approx(-0.5, abs=0.01)


def test_attenuation_by_hand():
    nets, counts = sar_model.read_weights()
    weights = {net: float(count) for net, count in zip(nets, counts)}
    pieces = [("top__1", f"bot_{net}__1", value) for net, value in weights.items()]
    pieces += [("top__2", "vss", 47.0), ("top__1", "top__2", 9.0), ("vss", "bot_main0", 3.0)]
    assert fft_model.attenuation(weights, pieces) == pytest.approx(256 / 303)
