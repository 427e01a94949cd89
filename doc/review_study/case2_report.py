# ------------------------------------------------------------
# case2_report.py: late-word error table from the case 2 logs
# ------------------------------------------------------------
import re

corners = [("ss_1v62_m40c", 1.62), ("tt_1v80_27c", 1.80), ("ss_1v62_125c", 1.62), ("ff_1v98_125c", 1.98)]
gates = {"n1p2_l015": "N 1/0.15 + P 2/0.15", "n4p2_l05": "N 4/0.5 + P 2/0.5"}
unit = 34.445e-15

print("| corner | gate | case | top held | top after old word | hand, 10 % parasitic | top at +1 us | top at +10 us | charge through gate, 100 ns / 1 us / 10 us | of which junctions, 10 us | top error after MSB word | error (LSB) |")
print("|---|---|---|---|---|---|---|---|---|---|---|---|")
for corner, vdd in corners:
    values = {}
    for line in open(f"case2_{corner}.log"):
        match = re.match(r"^(\w+)\s*=\s*(\S+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    for gate, label in gates.items():
        for case, sign in (("a", 1), ("b", -1)):
            late = lambda name: values[f"{name}_{case}_late_{gate}"]
            early = lambda name: values[f"{name}_{case}_early_{gate}"]
            held = late("held")
            attenuation = sign * (early("jump") - held) / (vdd / 2)
            hand = vdd / 2 + sign * vdd / 1.1
            error = late("final") - early("final")
            charges = " / ".join(f"{abs(late(f'charge{span}') - early(f'charge{span}')) * 1e15:.3g}"
                                 for span in ("100n", "1u", "10u"))
            junction = abs(late("njunction")) + abs(late("pjunction"))
            print(f"| {corner} | {label} | {case} | {held:.4f} V | {late('jump'):.3f} V | {hand:.3f} V "
                  f"| {late('at1u'):.3f} V | {late('at10u'):.3f} V | {charges} fC | {junction * 1e15:.3g} fC | {error * 1e3:.1f} mV "
                  f"| {error / (attenuation * vdd / 256):.2f} |")
