# ---------------------------------------------------------------------------
# study.py    bottom-plate switch and top-plate reset study
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "sizing"))
import unit_cap  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
RUN = HERE / "run"
LIBRARY = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"



def drawn_unit(cap):
    """The drawn unit's capacitance in fF at cap corner CAP, from the kit's
    combined model and the size in cells/cap_unit.spice."""
    text = (ROOT / "cells" / "cap_unit.spice").read_text()
    side = float(re.search(r"cap_mim_m3_1\s+w=([0-9.]+)", text).group(1))
    return unit_cap.unit_capacitance(side, unit_cap.combined_model(cap)) * 1e15


# name: process, VDD, temperature, MiM unit in fF at the corner's cap setting
CORNERS = {
    "tt_1v80_27c":  ("tt", 1.80, 27, drawn_unit("nom")),
    "ss_1v62_m40c": ("ss", 1.62, -40, drawn_unit("high")),
    "ss_1v62_125c": ("ss", 1.62, 125, drawn_unit("high")),
    "ff_1v98_125c": ("ff", 1.98, 125, drawn_unit("low")),
}

# crossings of the specification's ranges, outside its corners
CROSSINGS = {
    "ff_1v62_125c": ("ff", 1.62, 125, drawn_unit("low")),
    "ss_1v98_m40c": ("ss", 1.98, -40, drawn_unit("high")),
    "ss_1v62_m40c_caplow": ("ss", 1.62, -40, drawn_unit("low")),
}
CORNERS_AND_CROSSINGS = {**CORNERS, **CROSSINGS}
# top plate to VSS and substrate in the extracted cdac (447 fF), rounded up
TOP_PARASITIC_F = 450e-15
TRACK_TIME = 19e-6                     # two periods less a 1 us non-overlap
LEVELS = (0.80, 0.85, 0.90, 0.95, 0.96, 0.98, 1.00, 1.02)
HOLD = 80e-6


class StudyError(Exception):
    pass


# ---------------------------------------------------------------- weights ---

def weights():
    text = (ROOT / "design" / "weights.tcl").read_text()
    body = re.search(r"set weights \{(.*?)\}", text, re.S)
    if not body:
        raise StudyError("design/weights.tcl holds no weight list")
    fields = body.group(1).split()
    return [(fields[k], int(fields[k + 1])) for k in range(0, len(fields), 2)]


def msb_word(net):
    """Control of each net in the MSB test state: MAIN low, SUB high."""
    return 1 if net.startswith("sub") else 0


# ------------------------------------------------------------------ decks ---

def header(title, corner):
    process, vdd, temp, unit = CORNERS_AND_CROSSINGS[corner]
    return "\n".join([
        f"{title}, {corner}",
        f".lib {LIBRARY} {process}",
        f".options temp={temp} gmin=1e-15 reltol=1e-5 abstol=1e-15 vntol=1e-7",
        f".include {ROOT / 'cells' / 'bp_switch.spice'}",
        f".include {ROOT / 'cells' / 'top_reset.spice'}",
        f".param vdd={vdd} cu={unit}f",
        "Vdd VDD 0 {vdd}",
        "Vref VREF 0 {vdd}",
        "Vcm VCM 0 {vdd/2}",
        ""])


def array(word, reset="top_reset"):
    """Sixteen switches on their groups, the reset and the top parasitic.
    WORD maps a net to 0 or 1, or to a source name for a moving control."""
    lines = []
    for net, weight in weights():
        control = f"c_{net}"
        value = word.get(net, 0)
        if isinstance(value, str):
            lines.append(f"V{control} {control} 0 {value}")
        else:
            lines.append(f"V{control} {control} 0 {{{value}*vdd}}")
        lines.append(f"X{net} b_{net} VREF 0 VIN {control} sample VDD bp_switch")
        lines.append(f"C{net} b_{net} top {{{weight}*cu}}")
    lines.append(f"Cp top 0 {TOP_PARASITIC_F}")
    lines.append(f"Xreset top VCM sample_top VDD 0 {reset}")
    return lines


def sampled_charge():
    """Top voltage less the weighted mean of the bottom plates: the charge
    that sampling stores, per unit of the array."""
    total = sum(weight for _, weight in weights())
    terms = "+".join(f"{weight}*v(b_{net})" for net, weight in weights())
    return f"v(top)-({terms})/{total}"


def ron_deck(corner):
    vdd = CORNERS_AND_CROSSINGS[corner][1]
    return "\n".join([
        header("transmission gate resistance against VIN", corner),
        "Vin VIN 0 0",
        "Eref ref 0 VIN 0 1",
        "Vb bot ref 1m",
        "X1 bot VREF 0 VIN 0 VDD VDD bp_switch",
        ".control",
        f"dc Vin 0 {vdd} 0.01",
        "let r = 1m/(-i(Vb))",
        f"wrdata {RUN / f'ron_{corner}.dat'} r",
        "quit", ".endc", ".end", ""])


def track_deck(corner, cases):
    process, vdd, temp, unit = CORNERS_AND_CROSSINGS[corner]
    word = {net: msb_word(net) for net, _ in weights()}
    lines = [header("tracking of the whole array", corner),
             ".param vin=0.9 v0=0",
             "Vin VIN 0 {vin}", "Vs sample 0 {vdd}", "Vst sample_top 0 {vdd}"]
    lines += array(word)
    lines += [f".ic v(b_{net})={{v0}}" for net, _ in weights()]
    lines += [".ic v(top)={vdd/2}", ".control"]
    for index, (level, start) in enumerate(cases):
        lines += [f"alterparam vin={level}", f"alterparam v0={start}", "reset",
                  f"tran 20n {TRACK_TIME + 0.5e-6} uic",
                  f"let charge = {sampled_charge()}",
                  f"meas tran b64 find v(b_main6) at={TRACK_TIME}",
                  f"meas tran q find charge at={TRACK_TIME}",
                  "meas tran high max v(top)",
                  "meas tran low min v(top)",
                  f"echo \"track_b64_{index} = $&b64\"",
                  f"echo \"track_q_{index} = $&q\"",
                  f"echo \"track_high_{index} = $&high\"",
                  f"echo \"track_low_{index} = $&low\""]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def settle_deck(corner, vin):
    """The first decision follows VIN: a low input lowers SUB6 (the first
    down transition), a high one raises MAIN6."""
    vdd = CORNERS_AND_CROSSINGS[corner][1]
    word = {net: msb_word(net) for net, _ in weights()}
    if vin < vdd / 2:
        word["sub6"] = "pwl(0 {vdd} 52u {vdd} 52.001u 0)"
    else:
        word["main6"] = "pwl(0 0 52u 0 52.001u {vdd})"
    lines = [header("MSB test step and first down transition", corner),
             f"Vin VIN 0 {vin}",
             "Vst sample_top 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)",
             "Vs sample 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)"]
    lines += array(word)
    lines += [".control", "tran 1n 102u 0 20n",
              f"wrdata {RUN / f'settle_{corner}_{vin}.dat'} v(top)",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# Held states: control word, VIN and the top voltage that charge leaves there.
def held_states(vdd):
    nets = [net for net, _ in weights()]
    msb = {net: msb_word(net) for net in nets}
    zero = {net: (1 if net == "subd" else 0) for net in nets}
    ones = {net: (0 if net == "maind" else 1) for net in nets}
    return [("MSB test, VIN = 0", msb, 0.0, vdd),
            ("MSB test, VIN = VDD", msb, vdd, 0.0),
            ("code 0, VIN = 0", zero, 0.0, vdd / 2),
            ("code 255, VIN = VDD", ones, vdd, vdd / 2)]


def leak_deck(corner):
    vdd = CORNERS_AND_CROSSINGS[corner][1]
    lines = [header("leakage in the held states", corner),
             ".param vin=0 vtop=0", "Vin VIN 0 {vin}", "Vtop top 0 {vtop}",
             "Vs sample 0 0", "Vst sample_top 0 0"]
    states = held_states(vdd)
    word = {net: f"{{w_{net}*vdd}}" for net, _ in weights()}
    lines += [f".param w_{net}=0" for net, _ in weights()]
    lines += array(word)
    lines.append(".control")
    for index, (_, state, vin, vtop) in enumerate(states):
        lines += [f"alterparam w_{net}={value}" for net, value in state.items()]
        lines += [f"alterparam vin={vin}", f"alterparam vtop={vtop}", "reset", "op"]
        for source in ("Vdd", "Vref", "Vcm", "Vin", "Vtop"):
            lines.append(f"echo \"leak_{source.lower()}_{index} = $&i({source})\"")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def droop_deck(corner):
    vdd = CORNERS_AND_CROSSINGS[corner][1]
    word = {net: msb_word(net) for net, _ in weights()}
    lines = [header("droop of top through the off reset", corner),
             ".param vin=0 vtop=0", "Vin VIN 0 {vin}",
             "Vs sample 0 0", "Vst sample_top 0 0"]
    lines += array(word)
    lines += [f".ic v(b_{net})={{{word[net]}*vdd}}" for net, _ in weights()]
    lines += [".ic v(top)={vtop}", ".control"]
    for index, vin, vtop in ((0, 0.0, vdd), (1, vdd, 0.0)):
        lines += [f"alterparam vin={vin}", f"alterparam vtop={vtop}", "reset",
                  f"tran 100n {HOLD + 1.5e-6} uic",
                  "meas tran v_start find v(top) at=1u",
                  f"meas tran v_end find v(top) at={HOLD + 1e-6}",
                  f"echo \"droop_start_{index} = $&v_start\"",
                  f"echo \"droop_end_{index} = $&v_end\""]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def no_dummy_reset():
    """The reset with its two dummies left out, for the injection study."""
    text = (ROOT / "cells" / "top_reset.spice").read_text()
    text = text.replace(".subckt top_reset ", ".subckt top_reset_bare ")
    lines = [line for line in text.splitlines() if not line.startswith(("XND", "XPD"))]
    return "\n".join(lines) + "\n"


def inject_deck(corner, reset):
    word = {net: msb_word(net) for net, _ in weights()}
    lines = [header("charge injected into top", corner), no_dummy_reset(),
             "Vin VIN 0 {vdd/2}", "Vs sample 0 {vdd}",
             "Vst sample_top 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)"]
    lines += array(word, reset)
    lines += [f".ic v(b_{net})={{vdd/2}}" for net, _ in weights()]
    lines += [".ic v(top)={vdd/2}", ".control", "tran 1n 3.5u uic",
              "meas tran v_before find v(top) at=0.9u",
              "meas tran v_after find v(top) at=3u",
              "echo \"inject_before = $&v_before\"",
              "echo \"inject_after = $&v_after\"",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def overlap_deck(corner):
    vdd = CORNERS_AND_CROSSINGS[corner][1]
    return "\n".join([
        header("VREF and VSS devices on a control edge", corner),
        "Vtop top 0 {vdd/2}", "Vin VIN 0 {vdd/2}", "Vs sample 0 0",
        "Vc ctl 0 pwl(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0)",
        "X1 bot VREF 0 VIN ctl sample VDD bp_switch",
        "C64 bot top {64*cu}",
        ".control",
        "save all @m.x1.xs.msky130_fd_pr__nfet_01v8[id] @m.x1.xr.msky130_fd_pr__pfet_01v8[id]",
        "tran 0.1n 5u 0 1n",
        "let is = abs(@m.x1.xs.msky130_fd_pr__nfet_01v8[id])",
        "let ir = abs(@m.x1.xr.msky130_fd_pr__pfet_01v8[id])",
        "meas tran q_rise integ is from=1u to=1.2u",
        "meas tran q_fall integ ir from=3u to=3.2u",
        "meas tran q_move integ ir from=1u to=1.2u",
        "echo \"overlap_rise = $&q_rise\"",
        "echo \"overlap_fall = $&q_fall\"",
        "echo \"overlap_move = $&q_move\"",
        "quit", ".endc", ".end", ""])


# ------------------------------------------------------------------- runs ---

def run(name, deck, timeout=1800):
    RUN.mkdir(exist_ok=True)
    (RUN / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    path = RUN / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=RUN, capture_output=True,
                            text=True, timeout=timeout)
    (RUN / f"{name}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StudyError(f"{name}: ngspice exited with {result.returncode}")
    return result.stdout


def figures(text, names, run_name):
    """Values printed as 'name = value'; a missing or unreadable one fails."""
    found = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if not match:
            raise StudyError(f"{run_name}: no figure {name}")
        try:
            found[name] = float(match.group(1))
        except ValueError:
            raise StudyError(f"{run_name}: figure {name} is {match.group(1)}")
        if not math.isfinite(found[name]):
            raise StudyError(f"{run_name}: figure {name} is {match.group(1)}")
    return found


def table(path):
    """Rows of floats from a wrdata file; an empty or garbled file fails."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise StudyError(f"{path}:{number}: unreadable line")
    if not rows:
        raise StudyError(f"{path}: no data")
    return rows


def settling_time(rows, edge, end, tolerance):
    """Time from EDGE until the waveform stays within TOLERANCE of its value
    at END. Rows are {time value}."""
    final = None
    for time, value in rows:
        if time <= end:
            final = value
    if final is None:
        raise StudyError("no sample before the end of the hold")
    last = edge
    for time, value in rows:
        if edge <= time <= end and abs(value - final) > tolerance:
            last = time
    return last - edge


# ---------------------------------------------------------------- studies ---

def top_capacitance(corner):
    """The whole top node: the array at the corner's unit and the parasitic."""
    unit = CORNERS_AND_CROSSINGS[corner][3] * 1e-15
    return sum(weight for _, weight in weights()) * unit + TOP_PARASITIC_F


def lsb_charge(corner, volts):
    """A change of top by VOLTS in LSB, counted as charge on the whole top
    node over Cu VREF."""
    _, vdd, _, unit = CORNERS_AND_CROSSINGS[corner]
    return top_capacitance(corner) * volts / (unit * 1e-15 * vdd)


def study_ron(corner):
    run(f"ron_{corner}", ron_deck(corner))
    rows = table(RUN / f"ron_{corner}.dat")
    peak = max(rows, key=lambda row: row[1])
    band = [row for row in rows if 0.795 <= row[0] <= 0.955]
    worst_band = max(band, key=lambda row: row[1])
    return {"corner": corner, "peak": peak, "band": worst_band,
            "at": {round(row[0], 2): row[1] for row in rows}}


def study_track(corner):
    vdd = CORNERS_AND_CROSSINGS[corner][1]
    cases = [(level, start) for level in LEVELS for start in (0.0, vdd)]
    cases += [(vdd, 0.0), (0.0, vdd)]
    text = run(f"track_{corner}", track_deck(corner, cases))
    names = [f"track_{kind}_{index}" for index in range(len(cases))
             for kind in ("b64", "q", "high", "low")]
    found = figures(text, names, f"track_{corner}")
    lsb = vdd / 256
    rows = []
    for index, (level, start) in enumerate(cases):
        bot = (found[f"track_b64_{index}"] - level) / lsb
        sampled = (found[f"track_q_{index}"] - (vdd / 2 - level)) / lsb
        beyond = max(found[f"track_high_{index}"] - vdd, -found[f"track_low_{index}"], 0.0)
        rows.append((level, start, bot, sampled, beyond))
    return {"corner": corner, "rows": rows}


def study_settle(corner):
    _, vdd, _, unit = CORNERS_AND_CROSSINGS[corner]
    array = sum(weight for _, weight in weights()) * unit * 1e-15
    lsb = vdd / 256 * array / top_capacitance(corner)
    rows = []
    for vin in (0.0, vdd):
        run(f"settle_{corner}_{vin}", settle_deck(corner, vin))
        wave = table(RUN / f"settle_{corner}_{vin}.dat")
        rows.append((vin, settling_time(wave, 2e-6, 51.9e-6, lsb / 2),
                     settling_time(wave, 52e-6, 101.9e-6, lsb / 2)))
    return {"corner": corner, "rows": rows}


def study_leak(corner):
    vdd = CORNERS_AND_CROSSINGS[corner][1]
    text = run(f"leak_{corner}", leak_deck(corner))
    states = held_states(vdd)
    names = [f"leak_{source}_{index}" for index in range(len(states))
             for source in ("vdd", "vref", "vcm", "vin", "vtop")]
    found = figures(text, names, f"leak_{corner}")
    rows = []
    for index, (label, _, _, _) in enumerate(states):
        # a source's current is positive into its + node, so supply current
        # drawn by the circuit is its negative
        currents = {source: -found[f"leak_{source}_{index}"]
                    for source in ("vdd", "vref", "vcm", "vin", "vtop")}
        rows.append((label, currents))
    return {"corner": corner, "rows": rows}


def study_droop(corner):
    vdd = CORNERS_AND_CROSSINGS[corner][1]
    text = run(f"droop_{corner}", droop_deck(corner))
    found = figures(text, ["droop_start_0", "droop_end_0", "droop_start_1", "droop_end_1"],
                    f"droop_{corner}")
    rows = []
    for index, label in ((0, "VIN = 0, top at VDD"), (1, "VIN = VDD, top at 0")):
        change = found[f"droop_end_{index}"] - found[f"droop_start_{index}"]
        rows.append((label, change, lsb_charge(corner, change)))
    return {"corner": corner, "rows": rows}


def study_inject(corner):
    rows = []
    for reset, label in (("top_reset", "with dummies"), ("top_reset_bare", "without dummies")):
        text = run(f"inject_{corner}_{reset}", inject_deck(corner, reset))
        found = figures(text, ["inject_before", "inject_after"], f"inject_{corner}_{reset}")
        change = found["inject_after"] - found["inject_before"]
        rows.append((label, change, lsb_charge(corner, change)))
    return {"corner": corner, "rows": rows}


def study_overlap(corner):
    text = run(f"overlap_{corner}", overlap_deck(corner))
    return {"corner": corner,
            **figures(text, ["overlap_rise", "overlap_fall", "overlap_move"], f"overlap_{corner}")}


# ----------------------------------------------------------------- report ---

def engineering(value, unit):
    for scale, prefix in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"),
                          (1, ""), (1e3, "k"), (1e6, "M")):
        if abs(value) < scale * 1000:
            return f"{value / scale:.3g} {prefix}{unit}"
    return f"{value:.3g} {unit}"


def report(results):
    units = ", ".join(f"{CORNERS_AND_CROSSINGS[corner][3]:.2f} fF at {corner}" for corner in CORNERS)
    lines = ["# Switch study: figures", "",
             "Written by `doc/switch_study/study.py` from the runs in `doc/switch_study/run/`;"
             " do not edit. Each table names its deck. The MiM unit is the drawn one at each"
             f" corner's cap setting: {units}.", ""]

    lines += ["## 1 Transmission-gate resistance against VIN (ron_CORNER.sp)", "",
              "The VIN gate of one `bp_switch` is on (sample high), and `bot` is held 1 mV"
              " above VIN.", "",
              "| corner | peak | VIN at the peak | worst in 0.80 to 0.95 V | at 0.10 V | at 1.50 V |",
              "|---|---|---|---|---|---|"]
    for item in results["ron"]:
        lines.append(f"| {item['corner']} | {engineering(item['peak'][1], 'ohm')} | "
                     f"{item['peak'][0]:.2f} V | {engineering(item['band'][1], 'ohm')} at "
                     f"{item['band'][0]:.2f} V | {engineering(item['at'][0.1], 'ohm')} | "
                     f"{engineering(item['at'][1.5], 'ohm')} |")

    lines += ["", "## 2 Tracking error after a step from a rail (track_CORNER.sp)", "",
              f"All sixteen switches with their groups at the corner's MiM unit, the reset"
              f" and {TOP_PARASITIC_F * 1e15:.0f} fF from `top` to VSS. Each case starts with every bottom"
              f" plate at the rail and `top` at VCM, and is read after"
              f" {TRACK_TIME * 1e6:.0f} us. The 64-unit column is `main6` less VIN; the"
              " sampled column is the charge on the top plate against the ideal one, as an"
              " input-referred error. The last column is how far `top` went beyond VDD"
              " or below VSS during the step.", "",
              "| corner | VIN | from | 64-unit group (LSB) | sampled (LSB) | top beyond a rail |",
              "|---|---|---|---|---|---|"]
    for item in results["track"]:
        for level, start, bot, sampled, beyond in item["rows"]:
            lines.append(f"| {item['corner']} | {level:.2f} V | {start:.2f} V | {bot:+.4f} | "
                         f"{sampled:+.4f} | {beyond * 1e3:.0f} mV |")

    lines += ["", "## 3 Settling (settle_CORNER_VIN.dat)", "",
              "Lumped array. SAMPLE falls at 2 us onto the MSB test word (the MSB test"
              " step). At 52 us SUB6 falls for VIN = 0 (the first down transition) and"
              " MAIN6 rises for VIN = VDD (the first up transition). Time from the edge"
              " until `top` stays within 0.5 LSB of its value 50 us later.", "",
              "| corner | VIN | MSB test step | first transition |", "|---|---|---|---|"]
    for item in results["settle"]:
        for vin, first, second in item["rows"]:
            lines.append(f"| {item['corner']} | {vin:.2f} V | {first * 1e9:.1f} ns | {second * 1e9:.1f} ns |")

    lines += ["", "## 4 Leakage in the held states (leak_CORNER.sp)", "",
              "SAMPLE and SAMPLE_TOP low, `top` held by a source at the voltage charge"
              " leaves there. Current drawn from each source; the total is VDD, VREF and VCM.", "",
              "| corner | state | VDD | VREF | VCM | VIN | into top | total |", "|---|---|---|---|---|---|---|---|"]
    for item in results["leak"]:
        for label, currents in item["rows"]:
            total = currents["vdd"] + currents["vref"] + currents["vcm"]
            lines.append(f"| {item['corner']} | {label} | " + " | ".join(
                engineering(currents[key], "A") for key in ("vdd", "vref", "vcm", "vin")) +
                f" | {engineering(-currents['vtop'], 'A')} | {engineering(total, 'A')} |")

    lines += ["", "## 5 Droop of top through the off reset (droop_CORNER.sp)", "",
              f"MSB test word held, `top` floating for {HOLD * 1e6:.0f} us from the rail"
              " that charge leaves it at. LSB counts the charge on the whole top node.", "",
              "| corner | case | change of top | LSB |", "|---|---|---|---|"]
    for item in results["droop"]:
        for label, change, lsb in item["rows"]:
            lines.append(f"| {item['corner']} | {label} | {change * 1e3:+.3f} mV | {lsb:+.4f} |")

    lines += ["", "## 6 Charge injected into top when SAMPLE_TOP falls (inject_CORNER_RESET.sp)", "",
              "| corner | reset | change of top | LSB |", "|---|---|---|---|"]
    for item in results["inject"]:
        for label, change, lsb in item["rows"]:
            lines.append(f"| {item['corner']} | {label} | {change * 1e3:+.3f} mV | {lsb:+.4f} |")

    lines += ["", "## 7 VREF and VSS devices on a control edge (overlap_CORNER.sp)", "",
              "One switch on a 64-unit group. Charge through the VSS device in the 200 ns"
              " after ctl rises, and through the VREF device in the 200 ns after it falls,"
              " against the charge the VREF device moves onto the group.", "",
              "| corner | VSS device, ctl rising | VREF device, ctl falling | moved by VREF |",
              "|---|---|---|---|"]
    for item in results["overlap"]:
        lines.append(f"| {item['corner']} | {engineering(item['overlap_rise'], 'C')} | "
                     f"{engineering(item['overlap_fall'], 'C')} | {engineering(item['overlap_move'], 'C')} |")
    lines += ["", "## 8 Hand checks", ""] + hand_checks(results)
    return "\n".join(lines) + "\n"


def hand_checks(results):
    """Two figures worked by hand from the corner's values and compared
    with the runs."""
    lines = ["| figure | run | by hand | ratio |", "|---|---|---|---|"]
    for item in results["overlap"]:
        corner = item["corner"]
        _, vdd, _, unit = CORNERS_AND_CROSSINGS[corner]
        hand = 64 * unit * 1e-15 * vdd
        lines.append(f"| charge moved by the VREF device, {corner} (overlap) | "
                     f"{engineering(item['overlap_move'], 'C')} | 64 Cu VREF = "
                     f"{engineering(hand, 'C')} | {item['overlap_move'] / hand:.3f} |")
    leak = {item["corner"]: item for item in results["leak"]}
    for item in results["droop"]:
        corner = item["corner"]
        _, vdd, _, unit = CORNERS_AND_CROSSINGS[corner]
        current = -leak[corner]["rows"][1][1]["vtop"]
        capacitance = top_capacitance(corner)
        hand = current * HOLD / capacitance
        change = item["rows"][1][1]
        ratio = change / hand if hand else float("nan")
        lines.append(f"| droop with VIN = VDD, {corner} (droop, leak) | {change * 1e3:+.3f} mV | "
                     f"I t / C = {engineering(current, 'A')} x {HOLD * 1e6:.0f} us / "
                     f"{capacitance * 1e12:.2f} pF = {hand * 1e3:+.3f} mV | {ratio:.3f} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description="switch and reset study")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args()
    if not LIBRARY.is_file():
        print(f"study: no model library {LIBRARY}", file=sys.stderr)
        return 1
    plan = {
        "ron": [(study_ron, corner) for corner in ("ss_1v62_m40c", "tt_1v80_27c")],
        "track": [(study_track, corner) for corner in
                  ("ss_1v62_m40c", "tt_1v80_27c", "ss_1v98_m40c", "ss_1v62_m40c_caplow")],
        "settle": [(study_settle, corner) for corner in CORNERS],
        "leak": [(study_leak, corner) for corner in [*CORNERS, "ff_1v62_125c"]],
        "droop": [(study_droop, corner) for corner in [*CORNERS, "ff_1v62_125c"]],
        "inject": [(study_inject, "tt_1v80_27c")],
        "overlap": [(study_overlap, corner) for corner in CORNERS],
    }
    results = {}
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {key: [pool.submit(function, corner) for function, corner in jobs]
                   for key, jobs in plan.items()}
        try:
            results = {key: [future.result() for future in jobs] for key, jobs in futures.items()}
        except (StudyError, subprocess.TimeoutExpired) as error:
            print(f"study: {error}", file=sys.stderr)
            return 1
    (HERE / "results.md").write_text(report(results))
    print(report(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
