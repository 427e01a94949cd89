# ---------------------------------------------------------------------------
# test_sar_logic.py    XSPICE SAR register with a behavioural comparator
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import sar_code  # noqa: E402
import sar_logic  # noqa: E402

VDD = 1.8
PERIOD = 10e-6

# Stand-in for the DAC and the comparator, for these tests only: the DAC
# level is the share of the 256 units whose control is high (the main dummy
# stays low), and COMP is high while VIN is above it. A comparator that
# never decides holds COMP at VDD/2.
DECK = """register with a behavioural comparator
.param vdd={vdd} vin={vin} split={split}
.include {logic}
Vrclk rclk 0 pulse(0 {{vdd}} 5u 10n 10n 5u 10u)
Vrst rst 0 pwl(0 {{vdd}} 2u {{vdd}} 2.01u 0)
Vsplit split 0 {{split * vdd}}
Xregister rclk comp rst split sample_top sample m6 m5 m4 m3 m2 m1 m0
+ s6 s5 s4 s3 s2 s1 s0 subd clk c7 c6 c5 c4 c3 c2 c1 c0 sar_logic
Bdac dac 0 V = 1 / 256 * (64 * (v(m6) + v(s6)) + 32 * (v(m5) + v(s5)) + 16 * (v(m4) + v(s4))
+ + 8 * (v(m3) + v(s3)) + 4 * (v(m2) + v(s2)) + 2 * (v(m1) + v(s1)) + v(m0) + v(s0) + v(subd))
{comparator}
.control
tran 20n 210u
foreach k 7 6 5 4 3 2 1 0
  meas tran level find v(c$k) at=205u
  echo "code$k = $&level"
end
meas tran top_fall when v(sample_top)={half} fall=1
meas tran bottom_fall when v(sample)={half} fall=1
meas tran top_rise when v(sample_top)={half} rise=1 td=90u
meas tran bottom_rise when v(sample)={half} rise=1 td=90u
echo "edges: $&top_fall $&bottom_fall $&top_rise $&bottom_rise"
foreach t 94.5u 95.1u 96u 101u 104u 106u 114u 124u
  foreach node m6 m5 m4 m3 m2 m1 m0 s6 s5 s4 s3 s2 s1 s0 subd
    meas tran word find v($node) at=$t
    echo "word at $t $node = $&word"
  end
end
foreach t 1u 6u 14u 16u 26u 96u 104u 106u
  meas tran top find v(sample_top) at=$t
  meas tran bottom find v(sample) at=$t
  echo "sample at $t: $&top $&bottom"
end
let alone = (v(sample) gt {half}) * (v(sample_top) lt {half})
meas tran alone_first integ alone from=0 to=100u
meas tran alone_second integ alone from=100u to=200u
echo "sample alone: $&alone_first $&alone_second"
meas tran word_change when v(s6)={half} rise=1 td=90u
echo "word change: $&word_change"
.endc
.end
"""
COMPARATOR = "Bcomp comp 0 V = {vdd} / 2 * (1 + tanh(1e4 * ({vin} - v(dac))))"
UNDECIDED = "Vcomp comp 0 {vdd / 2}"


def run(tmp_path, vin, split, comparator=COMPARATOR):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = DECK.format(vdd=VDD, vin=vin, split=split, logic=ROOT / "benches" / "sar_logic.spice",
                       comparator=comparator, half=VDD / 2)
    path = tmp_path / "register.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    return result.stdout + result.stderr


def test_committed_netlist_is_the_generator_output():
    assert (ROOT / "benches" / "sar_logic.spice").read_text() == sar_logic.text()


# inputs in the middle of a code, and at the ends of the range
@pytest.mark.parametrize("code", [0, 1, 99, 127, 128, 170, 254, 255])
@pytest.mark.parametrize("split", [1, 0])
def test_fixed_inputs_convert_to_their_codes(tmp_path, code, split):
    vin = (code + 0.5) / 256 * VDD
    assert sar_code.read_bits(run(tmp_path, vin, split), VDD) == code


def word_at(output, time):
    word = {}
    for line in output.splitlines():
        fields = line.split()
        if line.startswith(f"word at {time} "):
            word[fields[3]] = float(fields[5]) > VDD / 2
    assert len(word) == 15, output
    return word


MIDSCALE = {**{f"m{k}": False for k in range(7)}, **{f"s{k}": True for k in range(7)}, "subd": True}


def last_word(code):
    """The split word of the LSB test: MAIN[k] and SUB[k] hold bit k + 1."""
    return {**{f"m{k}": bool(code >> (k + 1) & 1) for k in range(7)},
            **{f"s{k}": bool(code >> (k + 1) & 1) for k in range(7)}, "subd": True}


def test_reset_period_precedes_tracking_and_the_word_is_midscale_throughout(tmp_path):
    vin = 0.7
    code = int(vin / VDD * 256)
    output = run(tmp_path, vin, 1)
    levels = {}
    for line in output.splitlines():
        if line.startswith("sample at "):
            time, top, bottom = line.split()[2:5]
            levels[time.rstrip(":")] = (float(top) > VDD / 2, float(bottom) > VDD / 2)
    # reset period alone in the first period, then tracking, then neither
    assert levels["1u"] == (True, False)
    assert levels["6u"] == (True, True)
    assert levels["14u"] == (True, True)
    assert levels["16u"] == (False, False)
    assert levels["26u"] == (False, False)
    assert levels["96u"] == (True, False)
    assert levels["104u"] == (True, False)
    assert levels["106u"] == (True, True)

    # SAMPLE_TOP rises a period before SAMPLE and falls first, by the
    # 20 ns non-overlap and one gate
    edges = next(line for line in output.splitlines() if line.startswith("edges: "))
    top_fall, bottom_fall, top_rise, bottom_rise = map(float, edges.split()[1:])
    assert 19e-9 <= bottom_fall - top_fall <= 22e-9
    assert bottom_rise - top_rise == pytest.approx(10e-6, abs=25e-9)
    assert 15e-6 < top_fall < 15.1e-6 and 95e-6 < top_rise < 95.1e-6

    # SAMPLE is high without SAMPLE_TOP only in the non-overlap after each
    # fall of SAMPLE_TOP
    alone = next(line for line in output.splitlines() if line.startswith("sample alone: "))
    for share in map(float, alone.split()[2:]):
        assert 19e-9 <= share <= 23e-9

    # the last word stands until the edge that raises SAMPLE_TOP, and the
    # midscale word from that edge through tracking and the MSB test
    assert last_word(code) != MIDSCALE
    assert word_at(output, "94.5u") == last_word(code)
    for time in ("95.1u", "96u", "101u", "104u", "106u", "114u", "124u"):
        assert word_at(output, time) == MIDSCALE, time
    change = next(line for line in output.splitlines() if line.startswith("word change: "))
    assert abs(float(change.split()[2]) - top_rise) < 3e-9


def test_comparator_that_never_decides_fails(tmp_path):
    with pytest.raises(sar_code.CodeError, match="neither low nor high"):
        sar_code.read_bits(run(tmp_path, 0.7, 1, UNDECIDED), VDD)


# ------------------------------------------------------------ code reader ---

def bit_lines(levels):
    return "\n".join(f"code{bit} = {level}" for bit, level in levels.items())


def test_reader_takes_bits_in_any_order():
    levels = {bit: (VDD if bit in (0, 6) else 0.0) for bit in (7, 6, 5, 4, 3, 2, 1, 0)}
    assert sar_code.read_bits(bit_lines(levels), VDD) == 65
    assert sar_code.read_bits(bit_lines(dict(reversed(levels.items()))), VDD) == 65


@pytest.mark.parametrize("level, code", [(0.0999 * VDD, 0), (0.9001 * VDD, 1)])
def test_reader_just_inside_the_rail_margin(level, code):
    levels = {bit: 0.0 for bit in range(8)}
    levels[0] = level
    assert sar_code.read_bits(bit_lines(levels), VDD) == code


@pytest.mark.parametrize("level", [0.1001 * VDD, 0.8999 * VDD])
def test_reader_just_past_the_rail_margin_fails(level):
    levels = {bit: 0.0 for bit in range(8)}
    levels[3] = level
    with pytest.raises(sar_code.CodeError, match="code3 .* neither low nor high"):
        sar_code.read_bits(bit_lines(levels), VDD)


def test_reader_fails_on_a_missing_bit():
    with pytest.raises(sar_code.CodeError, match="no value for code5"):
        sar_code.read_bits(bit_lines({bit: 0.0 for bit in range(8) if bit != 5}), VDD)


def test_reader_fails_on_a_garbled_bit():
    text = bit_lines({bit: 0.0 for bit in range(8)}).replace("code2 = 0.0", "code2 = ")
    with pytest.raises(sar_code.CodeError, match="code2 is ''"):
        sar_code.read_bits(text, VDD)
