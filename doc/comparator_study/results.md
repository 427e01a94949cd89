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
clock strobes at 25 MHz. A coarse search after a 400 mV history finds the flip
point to 6.3 mV, and two fine searches to 0.06 mV follow a high and a low
decision forced 30 mV either side of it. Each trial reads its decision from
the latch nodes at the end of the high phase. The figures below are from
`signoff sim signoff/sar_core.toml comparator` (40 samples at each corner,
extracted comparator with `parasitics = "c"`).

| corner | mean (mV) | sigma (mV) | \|mean\| + 3 sigma (mV) | memory, greatest (mV) | decision_ns | charge_fc |
|---|---|---|---|---|---|---|
| tt_1v80_27c | -0.36 | 2.88 | 9.00 | 0.06 | 6.96 to 7.16 | 889 |
| ss_1v62_m40c | -0.39 | 2.82 | 8.84 | 0.00 | 13.57 to 14.23 | 777 |
| ss_1v62_125c | -0.38 | 2.90 | 9.08 | 0.00 | 10.33 to 10.67 | 822 |
| ff_1v98_125c | -0.33 | 2.99 | 9.29 | 0.00 | 5.01 to 5.10 | 1,036 |

The sigma agrees with the 3.05 mV that `sizing/comparator.py` predicts from the
threshold mismatch alone. The layout at commit 6779805 measured +9.88 mV at
tt_1v80_27c without mismatch and 23.5 mV for |mean| + 3 sigma over 40 samples,
with an earlier form of this bench that searched after a 10 mV history. `decision_ns` is the time from CLK to `out` with 1 mV of
overdrive after a low decision, and `charge_fc` the charge from VDD in one
40 ns cycle.

Three choices of the bench came from measurement.

- Trials read the SR latch's `out` at first. A trial that had not resolved
  by the end of the high phase left `out` at the history's answer, which
  showed as 0.7 mV of memory at ss_1v62_m40c. Read from `left` and `right`,
  the memory is under 0.12 mV at every corner.
- The fine searches force the previous decision with 30 mV. Forced with
  400 mV instead, the first three samples at tt_1v80_27c gave the same
  offsets to 0.001 mV (ngspice on the bench's decks under signoff's
  start-up file).
- The comparator is extracted with capacitance only. At tt_1v80_27c without
  mismatch, the RC extraction gives the same offset (0.166 mV) and a 5 %
  longer decision (7.42 ns against 7.04 ns), at seven times the run time
  (49 s against 7 s). Over 40 samples at tt_1v80_27c the RC extraction gave
  |mean| + 3 sigma of 9.29 mV against 9.00 mV, with a memory of 1.17 mV in one
  sample (0.20 mV on average). With `.option reltol=1e-4` added to the deck the
  RC extraction gave 8.97 mV and a memory of 0.06 mV at most, so that memory
  came from the time step on the large RC netlist and not from the wiring.

## 3 Noise

The `noise` bench holds `x`, `y`, `left` and `right` at their voltages in the
middle of the integration and runs `.noise` with the differential drain current
as output. `noise_op_mv` is sqrt(S / (2 t_int)), with S the input-referred
density at 1 GHz and t_int from `clk_i` crossing VDD/2 until the common mode of
`x` and `y` falls to the latch threshold. A trnoise source of density S then
drives 400 decisions at five levels about the flip point, and a probit fit gives
`noise_mv`. `noise_lsb` divides `noise_op_mv` by the corner's LSB and the
array's attenuation, measured in the same deck on the extracted `cdac`. The
figures below are from `signoff sim signoff/sar_core.toml noise`.

| corner | t_int_ns | noise_op_mv | noise_mv | noise_mv / noise_op_mv | attenuation | noise_lsb |
|---|---|---|---|---|---|---|
| tt_1v80_27c | 0.825 | 0.244 | 0.195 | 0.80 | 0.850 | 0.041 |
| ss_1v62_m40c | 1.937 | 0.168 | 0.124 | 0.74 | 0.872 | 0.030 |
| ss_1v62_125c | 1.465 | 0.289 | 0.197 | 0.68 | 0.872 | 0.052 |
| ff_1v98_125c | 0.539 | 0.345 | 0.256 | 0.74 | 0.823 | 0.054 |

The row holds at every corner with a wide margin. `noise_mv` comes out 20 % to
32 % under `noise_op_mv`, so the judged figure is the larger of the two. The
extracted `clk_i` rises in about 1.5 ns, and the input pair goes on integrating
after the latch NMOS turn on, so the real window is longer than t_int. The
extracted t_int (0.54 ns to 1.94 ns) is longer than the schematic's (0.30 ns at
tt_1v80_27c) because the clock buffer drives the wiring of `clk_i`. `noise_mv`
does not repeat from run to run, because trnoise does not.

## 4 Crossings

Each bench was run once without mismatch where the ranges of the specification
cross, with `signoff sim doc/comparator_study/crossings.toml comparator` and
`signoff sim doc/comparator_study/crossings.toml noise`. The corners of
`crossings.toml` are ss transistors at 1.98 V and -40 C with high passives, ff
transistors at 1.62 V and 125 C with low passives, and ss transistors at 1.62 V
and -40 C with low passives.

| crossing | offset_mv | memory_mv | decision_ns | noise_op_mv | noise_lsb |
|---|---|---|---|---|---|
| tt_1v80_27c | 0.166 | 0.000 | 7.04 | 0.244 | 0.041 |
| ss_1v98_m40c | 0.107 | 0.000 | 5.69 | 0.207 | 0.031 |
| ff_1v62_125c | 0.166 | 0.000 | 8.18 | 0.308 | 0.059 |
| ss_1v62_m40c, low passives | 0.107 | 0.000 | 13.86 | 0.168 | 0.032 |

Every crossing meets the offset, memory and noise targets, so none is added as
a row.

## 5 Fault

The fault `input_half_width` moves the `inp` fingers into a narrow copy of the
pair cell, each 1 um wide, in the layout and the schematic alike, so lvs stays
clean. The extracted comparator then measures +73.2 mV at tt_1v80_27c without
mismatch (`signoff sim` in a patched copy), and the row `offset` fails.
