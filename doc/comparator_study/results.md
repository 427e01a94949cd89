# Comparator: routing, offset, memory and noise

## 1 Mirrored layout

The comparator is drawn as three rows of pair cells, each the mirror image of
itself about the axis of the input pair. The left half holds `x`, `left` and
their inverters and NAND, the right half `y`, `right` and theirs. The input pair
has four fingers of 2 um by 0.5 um a side in the pattern `ABBABAAB`, whose
mirror image swaps the two devices. The clock buffer is split into its two
inverters, one at each end of the NMOS and PMOS rows, so the rows stay
symmetric in geometry. `becktile::mirror_levels` orders each channel, and
`becktile::mirror_channel` draws it.

- The supply net runs at the bottom, then the single nets (`tail`) from ring
  side to ring side, then each clock between two supply levels.
- A matched pair whose nets keep to their own sides of the axis shares one
  level (`x` and `y` in the NMOS and PMOS rows).
- A pair whose nets cross the axis (`left` and `right`, `out` and `outb`, and
  the input pair's `x`, `y`, `inp` and `inn`) takes two levels and changes
  level at the axis, the first net over a metal3 bridge and the second by a
  metal2 jog, so each net has the other's place on the far side.
- A supply level parts `out` and `outb`, which hold the last decision, from
  the latch nets.
- Each riser has its mirror image. Single nets and clocks rise on both sides.

The comparator is 69.0 um by 38.0 um (2,633 um2 with its rings) and is clean
in drc, lvs and pex.

The couplings that set the routing offset are given below before and after the
change. The "before" column is the comparator at commit 6779805 (clock driving
the tail directly, two fingers a side), extracted with
`signoff extract signoff/sar_core.toml comparator`. The "after" column is
`make check-layout`, which runs `checks/coupling.py` on the same extraction of
the current layout. Each coupling must equal its mirror image within 10 % or
0.2 fF.

| coupling | before (fF) | mirror | before (fF) | after (fF) | after, mirror (fF) |
|---|---|---|---|---|---|
| clk to left | 9.977 | clk to right | 0.676 | 0.312 | 0.368 |
| clk to x | 0.783 | clk to y | 6.860 | 0.102 | 0.220 |
| clk_i to left | (no clk_i) | clk_i to right | | 1.032 | 0.999 |
| clk_i to x | (no clk_i) | clk_i to y | | 0.766 | 0.739 |
| inp to x | 0.831 | inn to y | 0.831 | 1.712 | 1.588 |
| inp to y | 2.846 | inn to x | 0.128 | 0.123 | 0.136 |
| inp to left | 0.000 | inn to right | 0.008 | 0.001 | 0.001 |
| inp to right | 0.000 | inn to left | 0.008 | 0.001 | 0.001 |

On the way to this layout, a tail riser on one side only left 0.54 fF more from
`tail` to `y` than to `x`, and clock risers on one side left `clk_i` to `y`
0.25 fF above `clk_i` to `x`. Both were mended by the mirrored risers. An order
that put `x` beside `out` gave 6.9 fF between them.

## 2 Offset, memory, decision time and charge

The `comparator` bench searches the differential input around VDD/2 while the
clock strobes. A coarse search strobes once from the precharged state and finds
the flip point to 3.1 mV. Two fine searches of seven trials then strobe once each
trial from the precharged state with the SR latch holding a high or a low
decision, set at the operating point, as the converter's comparator stands after
a decision and the 5 us of precharge that follow it. Each trial reads its
decision from the latch nodes 7 ns after the clock rises, and the flip point is
interpolated between the last trials on either side from the parting of the
latch nodes. The decision time and charge come from a decision 1 mV above the
offset, made after a low decision forced 30 mV below it with a 20 ns precharge
between them. The figures below are from `signoff sim signoff/sar_core.toml
comparator --samples 40` on the extracted comparator with `parasitics = "rc"`,
beside the figures of the same bench in its earlier form on the
capacitance-only extraction (commit 8c59fa4). The bench now interpolates
its next trial from the parting of the latch nodes and reaches the same
0.2 mV bracket in fewer trials; `doc/core_study/costs.md` compares the two
searches on the same samples.

| corner | mean (mV) | sigma (mV) | \|mean\| + 3 sigma (mV) | memory, greatest (mV) | decision_ns | charge_fc | C only: mean, sigma, \|mean\| + 3 sigma, memory (mV) |
|---|---|---|---|---|---|---|---|
| tt_1v80_27c | -0.32 | 2.88 | 8.96 | 0.002 | 7.27 to 7.47 | 890 | -0.36, 2.88, 9.00, 0.06 |
| ss_1v62_m40c | -0.37 | 2.81 | 8.81 | 0.000 | 13.80 to 14.65 | 778 | -0.39, 2.82, 8.84, 0.00 |
| ss_1v62_125c | -0.35 | 2.90 | 9.04 | 0.002 | 10.58 to 10.92 | 822 | -0.38, 2.90, 9.08, 0.00 |
| ff_1v98_125c | -0.26 | 2.98 | 9.20 | 0.016 | 5.24 to 5.34 | 1,034 | -0.33, 2.99, 9.29, 0.00 |

The rows `offset` and `comparator_memory` hold at every corner on the RC
netlist. The sigma agrees with the 3.05 mV that `sizing/comparator.py`
predicts from the threshold mismatch alone. The resistance of the wiring
lengthens the decision by about 4 % (7.35 ns against 7.05 ns at tt_1v80_27c
without mismatch) and moves the offset by 0.02 mV (0.177 mV against 0.153 mV).
The layout at commit 6779805 measured +9.88 mV at tt_1v80_27c without mismatch
and 23.5 mV for |mean| + 3 sigma over 40 samples, with an earlier form of this
bench that searched after a 10 mV history. `decision_ns` is the time from CLK
to `out` with 1 mV of overdrive after a low decision, and `charge_fc` the charge
from VDD in one 35 ns cycle.

The solver settings and the form of the bench came from measurement.

- The RC netlist needs `reltol=1e-4`. At the default 1e-3, sample 35 at
  tt_1v80_27c (seed 35) showed 1.17 mV of memory with the earliest form of the
  bench, which forced each previous decision in the transient, and over 40
  samples the offsets moved by up to 0.64 mV when the tolerance was set to
  1e-4 (with the clock started 9 ns earlier as well). For that sample the
  earliest form gave -1.807 mV and no memory at both 1e-4 and 1e-5. The bench
  as committed gives the pair below (ngspice on the run's own deck and netlist
  under signoff's start-up file).

  | reltol | offset_mv | memory_mv | CPU s |
  |---|---|---|---|
  | 1e-3 | -1.832 | 0.003 | 8.4 |
  | 1e-4 (deck) | -1.807 | 0.001 | 10.1 |
  | 1e-5 | -1.808 | 0.001 | 17.0 |

  The run at 1e-4 and the run at 1e-5 agree within 0.001 mV in offset and in
  memory. KLU solves the RC netlist three to four times faster than the
  default sparse solver, with the same figures for that sample at 1e-3 and at
  1e-4 in the earliest form.
- The earliest form strobed twice in every trial of 70 ns, the first decision
  forced 30 mV to one side, and took 50.8 s a run on the RC netlist at the
  default `reltol` with the sparse solver; at `reltol=1e-4` with KLU the same
  search took 22.6 s. Forcing the previous decision in the transient needs a
  low phase of about 20 ns before the trial: with 10 ns a memory of 0.06 mV
  appeared at ss_1v62_m40c and with 5 ns one of 15 mV, because the precharge
  was cut short, which the converter's 5 us low phase never does. Holding the
  decision on the SR latch from the operating point stands for that long
  precharge and leaves one strobe a trial. Over 40 samples the form as
  committed agrees within 0.016 mV in every sample at ss_1v62_m40c with a form
  that forced each decision in the transient and interpolated the same way,
  and within 0.045 mV at tt_1v80_27c with the earliest search, whose steps are
  0.06 mV (run at `reltol=1e-4` with the clock started at 1 ns). No form shows
  more than 0.02 mV of memory on the RC netlist at these corners.
- A trial 0.03 mV from the flip point at ss_1v62_m40c has its latch nodes
  4 mV to 5 mV apart 7 ns after the clock rises, 28 mV to 30 mV apart 14 ns
  after it, and the same sign at both, so the decision is read at 7 ns. The
  nodes part in proportion to the input there, which the interpolation uses.
  Where they have already resolved, the interpolation gives the middle of the
  0.05 mV bracket.
- Trials read the SR latch's `out` at first. A trial that had not resolved by
  the end of the high phase left `out` at the history's answer, which showed as
  0.7 mV of memory at ss_1v62_m40c, so the latch nodes are read instead.
- A memory of up to 1.6 mV keeps both fine flip points inside the fine windows
  of 6.4 mV. A larger one may leave one outside, and the bench then prints no
  offset, so the run fails. `tests/test_comparator_bench.py` checks this with a
  behavioural comparator of known offset and memory.

The CPU time of one run at tt_1v80_27c without mismatch, ngspice alone on one
core under signoff's start-up file, is given below.

| bench form | C netlist (s) | RC netlist (s) |
|---|---|---|
| earliest, 25 trials of two strobes, default reltol, sparse solver | 4.9 | 50.8 |
| committed, 21 trials of one strobe, `reltol=1e-4` and KLU | 4.4 | 13.3 |

The 160 sample runs of the four corners took 10.4 s a run on average on the RC
netlist with eight runs at a time on eight cores. The rows `offset` and
`comparator_memory` share these 160 runs, and the fault `input_half_width` runs
them again, so the two lines come to about 1,700 CPU-s each against the
1,000 CPU-s that the plan's allocation sets for each.

## 3 Noise

The `noise` bench holds `x`, `y`, `left` and `right` at their voltages in the
middle of the integration and runs `.noise` with the differential drain current
as output. `noise_op_mv` is sqrt(S / (2 t_int)), with S the input-referred
density at 1 GHz and t_int from `clk_i` crossing VDD/2 until the common mode of
`x` and `y` falls to the latch threshold. A trnoise source of density S then
drives 400 decisions at five levels about the flip point, and a probit fit gives
`noise_mv`. `noise_lsb` divides `noise_op_mv` by the corner's LSB and the
array's attenuation, measured in the same deck on the extracted `cdac`. The
figures below are from `signoff sim signoff/sar_core.toml noise` on the RC
netlist, beside those on the capacitance-only extraction.

| corner | t_int_ns | noise_op_mv | noise_mv | noise_mv / noise_op_mv | attenuation | noise_lsb | C only: t_int_ns, noise_op_mv, noise_lsb |
|---|---|---|---|---|---|---|---|
| tt_1v80_27c | 0.882 | 0.246 | 0.185 | 0.75 | 0.850 | 0.041 | 0.825, 0.244, 0.041 |
| ss_1v62_m40c | 2.059 | 0.169 | 0.117 | 0.69 | 0.872 | 0.031 | 1.937, 0.168, 0.030 |
| ss_1v62_125c | 1.531 | 0.291 | 0.216 | 0.74 | 0.872 | 0.053 | 1.465, 0.289, 0.052 |
| ff_1v98_125c | 0.572 | 0.348 | 0.240 | 0.69 | 0.823 | 0.055 | 0.539, 0.345, 0.054 |

The row holds at every corner with a wide margin. The default `reltol` serves
this bench on the RC netlist, because its flip search only sets the bias: at
tt_1v80_27c, `noise_lsb` was 0.041148 at 1e-3 and 0.041149 at 1e-4 and at
1e-5, with t_int within 0.1 ps, and at ff_1v98_125c 0.054704 at 1e-3 against
0.054706 at 1e-4. A run took 185 s on average over the four corners at 1e-3,
and 277 s at tt_1v80_27c at 1e-4.

`noise_mv` comes out 25 % to 31 % under `noise_op_mv`, so the judged figure is
the larger of the two. The extracted `clk_i` rises in about 1.5 ns, and the
input pair goes on integrating after the latch NMOS turn on, so the real window
is longer than t_int. The extracted t_int (0.57 ns to 2.06 ns) is longer than
the schematic's (0.30 ns at tt_1v80_27c) because the clock buffer drives the
wiring of `clk_i`, and the wiring's resistance lengthens it by 5 % to 7 %
against the capacitance-only extraction. `noise_mv` does not repeat from run to
run, because trnoise does not.

## 4 Crossings

Each bench was run once without mismatch where the ranges of the specification
cross, on the RC netlist, with `signoff sim doc/comparator_study/crossings.toml
comparator` and `signoff sim doc/comparator_study/crossings.toml noise`. The
corners of `crossings.toml` are ss transistors at 1.98 V and -40 C with high
passives, ff transistors at 1.62 V and 125 C with low passives, and ss
transistors at 1.62 V and -40 C with low passives.

| crossing | offset_mv | memory_mv | decision_ns | noise_op_mv | noise_lsb |
|---|---|---|---|---|---|
| tt_1v80_27c | 0.177 | 0.001 | 7.35 | 0.246 | 0.041 |
| ss_1v98_m40c | 0.178 | 0.002 | 5.98 | 0.209 | 0.031 |
| ff_1v62_125c | 0.185 | 0.001 | 8.46 | 0.310 | 0.059 |
| ss_1v62_m40c, low passives | 0.093 | 0.000 | 14.16 | 0.169 | 0.032 |

Every crossing meets the offset, memory and noise targets, so none is added as
a row.

## 5 Fault

The fault `input_half_width` moves the `inp` fingers into a narrow copy of the
pair cell, each 1 um wide, in the layout and the schematic alike, so lvs stays
clean. The RC-extracted comparator then measures +72.4 mV at tt_1v80_27c
without mismatch, and +46.3 mV to +50.6 mV in the first four samples at
ss_1v62_m40c (`signoff sim` in a patched copy), and the row `offset` fails.
