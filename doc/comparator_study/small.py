# ---------------------------------------------------------------------------
# small.py    transient with 1 uV inputs at every corner
# ---------------------------------------------------------------------------

import numpy as np

import tran

STEPS = [0.001, 0.001, -0.001, -0.001, 0.001]

for name in tran.CORNERS:
    data = tran.simulate(name, prefix="small", steps=STEPS)
    tran.report(name, data, steps=STEPS, prefix="small")
    time, clk, out, outb, left, right = data.T[:6]
    worst = min(((right if s > 0 else left)[(time >= c * 1e-5 + 5e-6) & (time <= c * 1e-5 + 5.2e-6)]).min()
                for c, s in enumerate(STEPS))
    print(f" losing side minimum {worst:.3f} V")
