# ------------------------------------------------------------
# ron_report.py: on-resistance table from the candidate logs
# ------------------------------------------------------------
import re

corners = ["ss_1v62_m40c", "ss_1v62_125c", "tt_1v80_27c", "ff_1v98_125c"]
top_capacitance = 1.1 * 256 * 34.445e-15
sizes = [line.split() for line in open("cand_sizes.txt")]

resistance = {}
for corner in corners:
    for line in open(f"cand_{corner}.log"):
        match = re.match(r"1m/i\(von_(\w+)\) = (\S+)", line)
        if match:
            resistance[(corner, match.group(1))] = float(match.group(2))

print("| gate | " + " | ".join(corners) + " | time constant at ss_1v62_m40c | time constants in 20 us |")
print("|---|" + "---|" * (len(corners) + 2))
for name, nw, nl, pw, pl in sizes:
    label = f"N {nw}/{nl}" + (f" + P {pw}/{pl}" if pw != "0" else "")
    tau = resistance[("ss_1v62_m40c", name)] * top_capacitance
    cells = " | ".join(f"{resistance[(corner, name)] / 1e3:.3g} kohm" for corner in corners)
    print(f"| {label} | {cells} | {tau * 1e6:.2f} us | {20e-6 / tau:.1f} |")
