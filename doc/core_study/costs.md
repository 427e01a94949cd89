# Costs of the core benches on the extracted sar_core

The laid-out `sar_core` (commit 8824e9b) extracts with RC into a flat netlist
of 21,365 lines: 16,211 resistors, 4,331 capacitors and 820 devices on
3,577 nodes, 1,240 of them pieces of VSS and VDD and 396 of `top`. Every core bench now runs on it. This page gives what one run
of each form costs there and on the core's schematic, from which the CI
allocation in `doc/design_review.rst` (row R5) is set.

## Method

`doc/core_study/costs.sh RUN_FOLDER DECK OUT [OPTION]` runs a deck with
ngspice alone, one thread, under signoff's start-up lines, on the header
(models, corner, parameters) and the cells of a folder that `signoff sim`
left, and prints the CPU seconds that `/usr/bin/time` reads (user plus
system). The extracted folders come from `signoff sim signoff/sar_core.toml
BENCH --corner C` at commit 8824e9b's layout, the schematic ones from the
same with `--schematic`. `doc/core_study/cost_weights.sp` is the form of the
linearity weights that section 7 of the plan names: `top` held at VCM by the
reset, one operating point, then each of the 15 switched groups high in turn
with a small signal on VREF (15 operating points and AC solves). It measures
the cost only; the linearity bench is not written.

The runs were made on the eight-core machine with other runs on other cores
at the same time, so they are good to about 20 %: one offset run at
tt_1v80_27c took 11.8 CPU-s here against 13.3 CPU-s alone in issue 14.
The four-corner totals of the core benches, from `signoff sim` of each bench
on commit 8824e9b (user CPU of the whole command): `settle` 85, `current`
643, `hold` 118, `track` (two corners) 470 and `alternate` 1,961 CPU-s.

## One run of each form, CPU seconds

| form | solver | schematic tt_1v80_27c | schematic ss_1v62_m40c | extracted tt_1v80_27c | extracted ss_1v62_m40c |
|---|---|---|---|---|---|
| one conversion (`current`, Gear, longest step 500 ns) | KLU | 12.4 | 12.3 | 136 | 183 |
| one conversion, as above | default | | | more than 600 (signoff's 10-minute time-out) | |
| one conversion with the comparator clock held low | KLU | | | 73 | |
| settle, two steps, longest step 20 ns (the form before) | KLU | | | 190 | 236 |
| settle, two steps, longest step 500 ns (the form now) | KLU | 2.6 | 3.0 | 26.3 | 19.8 |
| settle, longest step 20 ns | default | | | more than 600 (time-out) | |
| operating point and 15 small-signal solves (`cost_weights.sp`) | KLU | 2.6 | 2.2 | 50.3 | 60.7 |
| the same | default | | | 165 | |
| hold, two 84 us holds, longest step 200 ns (the form before) | KLU | | | 51 | |
| hold, longest step 1 us (the form now) | KLU | | | 30 | |
| track, 16 transients and one operating point | KLU | | | | 251 |
| alternate, four conversions, with a 1e12 ohm shunt (the form before) | KLU | 44 | | 470 | |
| alternate, four conversions, with a 1e15 ohm shunt (the form now) | KLU | | | 489 | |
| linearity, read of the units and wiring (the CI form) | | | | | 3.5 |
| linearity weights as the held top plate's response (`weights_ac.sp`) | KLU | | | | 59.5 |
| carry, weights and two conversions (the form before) | KLU | | | | 370 |
| carry, the read and two conversions (the CI form, `signoff sim` with extraction, two other runs on the machine) | KLU | | | | 285 |
| alternate, four conversions | default | | | not finished after 13 CPU-minutes in its first conversion | |
| one offset run of the comparator, no mismatch, as in issue 14 | KLU, reltol 1e-4 | 4.1 | 3.5 | 11.8 (RC comparator) | 8.6 (RC comparator) |
| the same with `noopiter` | KLU, reltol 1e-4 | | | 9.6 | |
| the same with `noopiter` and no decision-time run | KLU, reltol 1e-4 | | | 8.0 | |
| the same with six trials over -100 mV to 100 mV and six in each fine search | KLU, reltol 1e-4 | | | 7.2 | |
| the interpolating search without reloads (the form now), mean of 40 samples | KLU, reltol 1e-4 | | | 2.71 | 2.11 |
| `noise`, the four corners, trnoise cross-check at tt_1v80_27c only (the form now) | KLU, sparse for `.noise` | | | 309 in all | |
| `energy`, one code in both modes: two clock-held cycles, the capacitance read and the charge solve of 512 cycles (the CI form) | KLU | | | 49 | |
| one clock-held cycle of `energy.sp` alone (conventional, code 128) | KLU | | | 28 | |
| `fft`, one piece of nine conversions, eight such runs on eight cores | KLU | | | 1,230 to 1,400 s of wall time (eight runs at a time), 1,600 to 1,970 s beside the four runs of make energy | |
| `fft_model`, the capacitance read and the behavioural record | | | | about 4 | |

The extracted core costs 10 to 20 times the schematic, and KLU is worth a
factor of 3 to more than 5 on it. A conversion's comparator strobes take
about half of its cost (136 against 73 CPU-s with the clock held low).

## Checks of the forms

- KLU against the default solver, `cost_weights.sp` on the extracted core at
  tt_1v80_27c: the 15 magnitudes of v(top) agree to the five digits printed
  (3.2763e-5 for MAIN6 to 5.129e-7 for SUBD), 50 against 165 CPU-s.
- The settle step: `time_us` on the extracted core is 0.02269 us at
  tt_1v80_27c and 0.02984 us at ss_1v62_m40c with the longest step of 20 ns
  and of 500 ns alike.
- The hold step: `droop_lsb` on the extracted core at tt_1v80_27c is 0.03100
  with 200 ns steps and 0.03083 with 1 us steps.
- The shunt in `alternate`: with KLU alone the extracted core's operating
  point failed dynamic gmin stepping and true gmin stepping ran on for
  minutes; with `rshunt=1e12` it converges. On the core's schematic at
  tt_1v80_27c the bench with KLU and the shunt gives codes 2 and 254, no
  shift and an excursion of 0.346 V, the figures of the clean-clone CI run of
  commit 23db2af without either.
  That check was blind on the schematic, where `top` is one node. On the
  extracted core `top` is 396 pieces, each with its own shunt, and at
  1e12 ohm they drew 0.9 mV from the floating `top` every 10 us, enough to
  raise both rail inputs' codes by one (3 and 254). The shunt is now
  1e15 ohm: the same conversions at tt_1v80_27c give 2 and 253 in 489
  CPU-s (`linearity.md` section 5).
- Gear against the trapezoidal rule for one conversion on the extracted core
  at tt_1v80_27c: 136 against 116 CPU-s, but the trapezoidal rule puts
  0.139 uA of ringing into `leakage_ua` (0.00059 uA with Gear), the fault
  that section 2 of `results.md` found on the schematic, so `current` keeps
  Gear.
- A longer step in `current` does not pay: with 5 us the conversion took
  153 CPU-s against 136 with 500 ns. Neither did `bypass=1` (177 CPU-s),
  `trtol=10` (161) or `noopiter` (149) on the conversion, nor the
  trapezoidal rule in `track` and `alternate`, which had not finished in
  the time that Gear took.
- `noopiter` in the offset bench: every trial's operating point fails its
  first Newton attempt at the precharged latch and falls back to gmin
  stepping. Going there at once took 22 operating points from 2.9 to
  1.3 CPU-s, and the run at tt_1v80_27c gave the same `offset_mv`
  (0.176863), `memory_mv` (0.001286) and `decision_ns` (7.34761).
- The decision-time run (one 71 ns transient after the searches) was 1.4 of
  9.4 CPU-s; no row reads `decision_ns` or `charge_fc`, so it runs only with
  `timing=1`.
- Fewer trials in the offset search: the coarse search over -100 mV to
  100 mV in six trials keeps its 3.1 mV step (the half-width fault's offset
  is 46 mV to 72 mV), and six trials in each fine search give a 0.1 mV
  bracket. On one sample at tt_1v80_27c the offset moved from 0.176863 mV
  to 0.178071 mV and the memory from 0.001286 mV to 0.001357 mV, in 7.2
  against 8.0 CPU-s. Five fine trials (6.8 CPU-s, 0.185 mV and 0.0019 mV)
  were not taken, because a resolved latch then leaves the memory to a
  0.2 mV bracket.
- Five trials in each fine search, for the CI time of issue 17: on seven
  samples of the clean-clone CI run of commit d1ea515 (tt_1v80_27c samples
  1 to 3, ss_1v62_m40c 1 and 2, ss_1v62_125c 4, ff_1v98_125c 1) the offsets
  moved by 0.0001 to 0.049 mV against six trials (ff_1v98_125c sample 1,
  -0.613 to -0.662 mV) and the memory by at most 0.0008 mV (tt_1v80_27c
  sample 2, 0.0016 to 0.0024 mV). Two of 18 transients go.
- The trnoise cross-check of `noise` (160 CPU-s) runs only with
  `cross_check=1`; `noise_lsb` at tt_1v80_27c stays 0.041148 without it.
- A form of `alternate` that gave the register the first five decisions and
  strobed the comparator only for the last three cost a third less, but on
  the core's schematic at tt_1v80_27c it converted 2.5 LSB to 3 where the
  whole conversion gives 2, and its excursion came out 0.351 V against
  0.346 V: the strobes on the floating `top` move it, so the skipped ones
  change the code. It was not taken.

## The carry row in CI

The clean-clone CI run of commit 3ce4287 on this machine (`taskset -c 0,1
bash .ci/run`, empty home folder, with single-thread study runs on four of
the other six cores for part of it) took 3,159 s: the own build and tests
to 94 s, lock, lvs, drc and pex 24 s, the spec group 2,011 s and the
faults group 1,054 s. The spec group ran its benches two at a time in the
order of their rows, and the lengths of its run folders, summed by bench,
were `alternate` 1,599 s (four runs), `comparator` 894 s (160), `current`
474 s (four), `track` 352 s (two), `linearity` 208 s (80), `energy` 162 s,
`noise` 142 s, `hold` 77 s, `settle` 50 s and `fft_model` 10 s: 3,969 s of
runs in 2,011 s. The faults group runs each fault with one core (signoff
passes `-j 1`), so the 160 offset runs of `input_half_width` set its
length. `carry` adds two runs of about 250 to 285 s, so the room came from
the offset search, whose runs count once in each group.

### Offset search

The search was a bisection: six trials over -100 mV to 100 mV, then five
in a 6.4 mV window after each decision, 16 transients, each after a
`reset` that reloaded the circuit for `alterparam`. It is now the
interpolating search that `benches/comparator.sp` describes: the sources
are changed with `alter`, so the circuit loads once, and the next input is
interpolated from the latch nodes' margins of the two trials that bracket
the flip point, which ends at the same 0.2 mV bracket in 6 to 9 trials. Its
window is -200 mV to 200 mV, so the half-width fault's flip points at
ff_1v98_125c (96 mV to 100 mV, beyond the old window in 30 of 40 samples)
are measured too.

`doc/core_study/search_compare.py` ran both decks (the old one from commit
3ce4287) on the header and cells of each of the 160 offset runs of the
clean-clone CI run above, so that each draws the same mismatch sample,
four runs at a time on four cores with nothing else on the machine. The
table gives the offset row's figure by corner before and after, the
largest change of one sample's offset, and the cost.

| corner | runs | before: mean / sigma / abs(mean) + 3 sigma, mV | after | largest offset change, mV | greatest memory before / after, mV | trials a run before / after | CPU-s a run before / after |
|---|---|---|---|---|---|---|---|
| ff_1v98_125c | 40 | -0.256 / 2.987 / 9.216 | -0.264 / 2.982 / 9.209 | 0.0978 | 0.0645 / 0.0042 | 16.00 / 7.75 (5 to 9) | 6.46 / 2.94 |
| ss_1v62_125c | 40 | -0.345 / 2.897 / 9.036 | -0.345 / 2.897 / 9.037 | 0.0009 | 0.0016 / 0.0017 | 16.00 / 6.90 (6 to 7) | 5.09 / 2.14 |
| ss_1v62_m40c | 40 | -0.373 / 2.811 / 8.806 | -0.373 / 2.811 / 8.805 | 0.0029 | 0.0004 / 0.0004 | 16.00 / 6.90 (6 to 8) | 5.17 / 2.11 |
| tt_1v80_27c | 40 | -0.318 / 2.878 / 8.953 | -0.320 / 2.880 / 8.960 | 0.0174 | 0.0029 / 0.0036 | 16.00 / 7.05 (6 to 8) | 5.94 / 2.71 |

The 160 runs took 906 CPU-s before and 396 after. The same on the 160
runs of the `input_half_width` fault in that CI run:

| corner | runs | before: mean / sigma / abs(mean) + 3 sigma, mV | after | largest offset change, mV | greatest memory before / after, mV | trials a run before / after | CPU-s a run before / after |
|---|---|---|---|---|---|---|---|
| ff_1v98_125c | 40 | 91.236 / 1.624 / 96.109 (30 without) | 96.986 / 4.304 / 109.899 | 0.0816 | 0.0090 / 0.0088 | 16.00 / 11.68 (10 to 14) | 7.28 / 5.52 |
| ss_1v62_125c | 40 | 74.786 / 4.230 / 87.475 | 74.786 / 4.230 / 87.475 | 0.0031 | 0.0355 / 0.0353 | 16.00 / 10.10 (9 to 12) | 6.27 / 3.66 |
| ss_1v62_m40c | 40 | 48.649 / 4.180 / 61.187 | 48.649 / 4.180 / 61.187 | 0.0012 | 0.0004 / 0.0004 | 16.00 / 10.90 (8 to 13) | 5.66 / 3.57 |
| tt_1v80_27c | 40 | 72.314 / 4.229 / 85.002 | 72.313 / 4.230 / 85.003 | 0.0106 | 0.0025 / 0.0020 | 16.00 / 11.20 (10 to 12) | 6.84 / 4.32 |

They took 1,042 CPU-s before and 683 after; the old search printed no
offset in 30 of the 40 runs at ff_1v98_125c.

At the slow corners the latch nodes have not resolved 7 ns after the
clock, both searches interpolate on those margins, and they agree within
0.003 mV. At tt_1v80_27c and ff_1v98_125c they have, the bisection then
gave about the middle of its last bracket, and the new search
interpolates at the latest earlier time where the nodes are still apart
by less than half the supply. A search with a 0.002 mV bracket on three
samples a corner (samples 1 to 3 of a 10-sample `signoff sim` at each
corner) put the flip points within 0.009 mV of the new search's offsets at
ff_1v98_125c and 0.003 mV at tt_1v80_27c, where the old search was up to
0.030 mV and 0.014 mV away, and within 0.001 mV of both at the slow
corners. Its memory was 0.0015 to 0.0018 mV at ff_1v98_125c, where the
old search printed 0.00003 to 0.00007 mV and the new one 0.0010 to
0.0042 mV. The greatest memory before at ff_1v98_125c in the table,
0.0645 mV (sample 20), comes from the old search's interpolation: after a
high decision its last trial's latch nodes stood only 0.30 V apart, which
weighed the flip point towards that trial, and after a low decision both
last trials had resolved, which gave about the middle of the bracket.

Without the reset, the circuit is not reloaded between trials. On
ss_1v62_m40c sample 1, tt_1v80_27c sample 2 and ff_1v98_125c sample 4 of
those runs, the new search with a reset and the sources altered again
before each trial printed the same offset and memory to their six digits.

### Carry

`carry` predicts the level of the transition into 128 from the group
capacitances that `linearity` reads (3.5 CPU-s) in place of the 15
small-signal solves of the held top plate (50 to 60 CPU-s), and converts
that level less and plus 0.5 LSB. `signoff sim signoff/sar_core.toml carry`
took 285 s at ss_1v62_m40c and 247 s at ss_1v62_125c, extraction included,
on the working tree of commit 81221bd with two other runs on the machine;
the form with the small-signal solves took 370 CPU-s at ss_1v62_m40c. The
read predicts 127.959 LSB at both corners and the small-signal weights
127.960 LSB (`carry.md`, `make carry` on commit c68ab25), and both
conversions give the predicted codes.

## Figures of these runs

These are runs of the forms above outside CI; the figures of record are
those of the clean-clone CI run (`results.md` section 6).

| figure | schematic | extracted |
|---|---|---|
| `current.avg_ua`, tt_1v80_27c | 0.0735 | 0.1585 |
| `current.avg_ua`, ss_1v62_m40c | 0.0691 | 0.1460 |
| `settle.time_us`, tt_1v80_27c | 0.0095 (CI of 738e922) | 0.0227 |
| `settle.time_us`, ss_1v62_m40c | 0.0147 (CI of 738e922) | 0.0298 |
| `hold.droop_lsb`, tt_1v80_27c | 0.038 | 0.031 |
| `track`, ss_1v62_m40c | overshoot 0, undershoot 0.416 V, error 0.0008 LSB | overshoot 0, undershoot 0.018 V, error 0.0004 LSB |
| `alternate`, tt_1v80_27c | codes 2 and 254, no shift, excursion 0.346 V | codes 3 and 254, no shift, excursion 0 |

The extracted core's current includes the extracted comparator, which the
schematic core's does not (section 2 of `results.md`).

## Clean-clone CI runs

Pinned to two cores (`taskset -c 0,1`) with an empty home folder, on a
clone of main:

- commit 936cf41: the own build and tests took 86 s, lock, lvs, drc and
  pex ended at 155 s, and the spec group took 2,162 s and ended at 2,248 s
  with every row met but `linearity` and `carry` (pending). The fault
  `input_half_width` then failed in its build: its narrower input pair
  shortens the comparator, and the core's VDD via stack, placed at a fixed
  point of the comparator's n-tap ring, fell off it (a DRC error in
  `layout/sar_core.tcl`). The stack now steps from the ring's VDD label, and
  the four fault builds lay out the core with no DRC error. The run stopped
  there, so it has no whole wall time; the faults took 1,618 s in the
  clean-clone run of commit bb6fefd, slowed by other runs beside it.
- commit d1ea515: exit 0, SIGNOFF OPEN, the four faults caught, in
  3,992 s: the own build and tests to 113 s, lock, lvs, drc and pex to
  134 s, the spec group 2,465 s, the faults group 1,412 s. Other runs of
  issue 17 shared the machine on its other cores, and the run is over the
  60-minute limit. In the faults group signoff gave each of the four faults
  one core, and the offset row's 160 runs under `input_half_width` took
  1,380 s alone on one of them.
- commit ee3934a, which adds `linearity` and `msb_unit_removed`, takes
  five fine trials in the offset search and runs the noise bench's trnoise
  cross-check only on request: exit 0, SIGNOFF OPEN, the five faults
  caught, in 3,141 s with nothing else on the machine. The own build and
  tests took 88 s, lock, lvs, drc and pex ended at 105 s, the spec group
  took 2,025 s and the faults group 1,024 s; `msb_unit_removed` ended at
  2,352 s and `input_half_width` at 3,141 s.
- commit 0b8edf5, which adds `energy` (one code in both modes a corner)
  and `fft_model`, the same way: exit 0, SIGNOFF OPEN (open: the carry row
  only), the five faults caught, in 3,026 s. The spec group took 1,968 s
  and the faults group 973 s; `energy` took 41 to 47 s a corner and
  `fft_model` 2 to 3 s (the times of their run folders).
- commit 3ce4287 on the machine of this page, the same way but with
  single-thread study runs on four other cores for part of the run: exit
  0, SIGNOFF OPEN (open: the carry row only), the five faults caught, in
  3,159 s; the own build and tests to 94 s, lock, lvs, drc and pex 24 s,
  the spec group 2,011 s and the faults group 1,054 s (section "The carry
  row in CI").
- commit faacc45, which brings `carry` into CI with the interpolating
  offset search, with nothing else on the machine: exit 0, SIGNOFF PASS
  (every row of the spec group met, `carry` 0 LSB at ss_1v62_m40c and
  ss_1v62_125c, the five faults caught), in 2,960 s. The own build and
  tests took 90 s, lock, lvs, drc and pex 24 s, the spec group 2,142 s and
  the faults group 729 s. In the spec group the run folders summed to
  4,232 s: `alternate` 1,673 s, `carry` 553 s (289 s at ss_1v62_m40c and
  264 s at ss_1v62_125c), `current` 531 s, `comparator` 400 s, `track`
  389 s, `linearity` 217 s, `energy` 180 s, `noise` 143 s, `hold` 77 s,
  `settle` 58 s and `fft_model` 10 s. In the faults group the 160 offset
  runs of `input_half_width` took 696 s on one core, and the other faults
  ended 240 s into the group. The benches that did not change took up to
  16 % longer than in the run of 3ce4287 (`current` 531 against 474 s,
  `settle` 58 against 50 s, `noise` and `hold` the same).
