# ---------------------------------------------------------------------------
# carry.py    converted codes about a carry against the weights' codes
# ---------------------------------------------------------------------------
# The command of bench carry. It reads the group capacitances of the
# extracted core as the linearity bench does (no mismatch outside a
# mismatch run), predicts the level of the transition into code n from
# them, and converts that level less and plus 0.5 LSB at transistor level
# with benches/carry.sp. With cross_check=1 (make carry: `signoff sim
# signoff/sar_core.toml carry --at cross_check=1`) it also runs the held
# top plate's small-signal response (benches/weights_ac.sp) and prints the
# level that those weights predict beside the read's.

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import linearity  # noqa: E402
import sar_model  # noqa: E402
from alternate import code  # noqa: E402
from bench_output import BenchError, positive, read_values, run_ngspice, signoff_files  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "carry.sp"
SMALL_SIGNAL = ROOT / "benches" / "weights_ac.sp"
WEIGHTS_FILE = "carry_weights.txt"
FIGURES_FILE = "carry_figures.txt"
PARAMETERS = re.compile(r"(?m)^\.param carry=\S+ level=\S+ thand=3u$")
CASES = (1, 2)
BITS = 8
CARRIES = (64, 128, 192)
# The deck writes back the level it was given with six significant
# digits, 10 uV at most at 1.98 V.
LEVEL_TOLERANCE = 1e-5


# ------------------------------------------------------------ prediction ---

def level(weights, nets, carry):
    """Level of the transition into code CARRY, as a fraction of VREF,
    from the group capacitances WEIGHTS (net -> capacitance)."""
    if carry not in CARRIES:
        raise BenchError(f"carry {carry} is none of {CARRIES}")
    return float(linearity.transitions(weights, nets)[carry - 1])


def small_signal_weights(values, nets):
    """Weights of the small-signal deck's w_NET values, the main dummy,
    which that deck never raises, weighed as the sub dummy."""
    return {net: values["w_subd" if net == "maind" else f"w_{net}"] for net in nets}


# ---------------------------------------------------------------- record ---

def read(path):
    """The conversions' record carry.txt."""
    names = ["vdd", "carry", "level"]
    for case in CASES:
        names += [f"vin_{case}", f"max_{case}", f"min_{case}"] + [f"bit_{case}{bit}" for bit in range(BITS)]
    values = read_values(path, names)
    positive(values, "vdd", "level")
    if values["carry"] not in CARRIES:
        raise BenchError(f"carry {values['carry']:g} is none of {CARRIES}")
    return values


def figures(values, weights, nets):
    """carry_error_lsb, the greater difference between a converted code
    and the code that the behavioural loop gives for the same input on
    the group capacitances WEIGHTS."""
    vector = np.array([weights[net] for net in nets])
    vin = np.array([values[f"vin_{case}"] for case in CASES]) / values["vdd"]
    predicted = sar_model.convert(vin, vector, nets)
    converted = [code(values, case) for case in CASES]
    result = {"carry_error_lsb": float(max(abs(c - p) for c, p in zip(converted, predicted)))}
    for case, got, expected in zip(CASES, converted, predicted):
        result[f"code_{case}"] = float(got)
        result[f"predicted_{case}"] = float(expected)
    carry = int(values["carry"])
    result["level_lsb"] = values["level"] / values["vdd"] * 256
    result["predicted_pair"] = float(list(predicted) == [carry - 1, carry])
    return result


# ------------------------------------------------------------ simulation ---

def conversion_deck(header, netlist, carry, volts):
    """benches/carry.sp with CARRY and the level VOLTS in its parameter
    line, the signoff files included and $ROOT resolved."""
    text = DECK.read_text()
    if len(PARAMETERS.findall(text)) != 1:
        raise BenchError(f"{DECK} has no single '.param carry=... level=... thand=3u' line")
    title, body = text.split("\n", 1)
    body = PARAMETERS.sub(f".param carry={carry} level={volts:.9e} thand=3u", body)
    body = body.replace("$ROOT", str(ROOT))
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def small_signal(folder, header, netlist, nets):
    """The group weights of benches/weights_ac.sp run in FOLDER."""
    title, body = SMALL_SIGNAL.read_text().split("\n", 1)
    where = run_ngspice(Path(folder) / "small_signal", "weights_ac",
                        f"{title}\n.include {header}\n.include {netlist}\n{body}")
    found = dict(re.findall(r"^(w_\w+) = (\S+)$", (where / "weights_ac.log").read_text(), re.M))
    switched = [f"w_{net}" for net in nets if net != "maind"]
    missing = [name for name in switched if name not in found]
    if missing:
        raise BenchError(f"the small-signal deck printed no {missing[0]}")
    values = {}
    for name in switched:
        try:
            values[name] = float(found[name])
        except ValueError:
            raise BenchError(f"{name} is '{found[name]}', not a number")
    positive(values, *switched)
    return small_signal_weights(values, nets)


def parameter(name, default, allowed):
    """The corner parameter NAME (signoff sim --at) as a whole number of
    ALLOWED, else DEFAULT."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}", str(default))
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} is '{text}', not a number")
    if value not in allowed:
        raise BenchError(f"{name} {text} is none of {allowed}")
    return int(value)


# ------------------------------------------------------------------- main ---

def main():
    try:
        nets, _ = sar_model.read_weights()
        carry = parameter("carry", 128, CARRIES)
        cross_check = parameter("cross_check", 0, (0, 1))
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        header, netlist = signoff_files()
        vdd = linearity.limit("vdd")
        weights = linearity.measure(folder, header, netlist, nets)
        linearity.write_weights(folder / WEIGHTS_FILE, weights)
        weights = linearity.read_weights(folder / WEIGHTS_FILE, nets)
        volts = level(weights, nets, carry) * vdd
        run_ngspice(folder, "carry", conversion_deck(header, netlist, carry, volts))
        values = read(folder / "carry.txt")
        if values["carry"] != carry or abs(values["level"] - volts) > LEVEL_TOLERANCE * volts:
            raise BenchError(f"the deck ran carry {values['carry']:g} at {values['level']} V, "
                             f"not carry {carry} at {volts} V")
        result = figures(values, weights, nets)
        if cross_check:
            result["level_small_signal_lsb"] = level(small_signal(folder, header, netlist, nets), nets, carry) * 256
            result["level_difference_lsb"] = result["level_lsb"] - result["level_small_signal_lsb"]
        text = "".join(f"{name} = {value:.6g}\n" for name, value in result.items())
        (folder / FIGURES_FILE).write_text(text)
    except (BenchError, sar_model.ModelError, OSError) as error:
        print(f"carry: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
