# The coherent FFT and the whole cycle's reference energy

The two stretch rows that need the laid-out core converting at transistor
level: `enob` (`fft.enob`, at least 7.5 bit) and `energy_saving`
(`energy.split_saving_pct`, at least 37 %). The generated tables are in
`fft.md` (make fft) and `energy.md` (make energy), with the plots
`fft_spectrum.png` and `energy_per_code.png`; this page gives the method,
the costs, the comparison of the forms at tt_1v80_27c and what is left out.

## 1 The FFT bench

### 1.1 Method

`benches/fft.sp` converts a sine about VCM at -0.5 dBFS (amplitude
VREF/2 x 10^(-0.5/20)), 29 cycles in 64 conversions at 10 kS/s (4.53 kHz,
near the Nyquist frequency, so that the tracking period sees the fastest
input slope the specification's rate allows; 29 is prime to 64, so every
sample falls on its own phase and the harmonics of order 2 to 9 fall on
bins 6, 23, 12, 17, 18, 11, 24 and 5, none beside the signal's). The
extracted core converts with the XSPICE register in split mode, as in
`current.sp`: the register leaves its reset in the reset period, conversion
i samples when SAMPLE_TOP falls just after 15 + 100 i us, and its code is
read 5 us after the edge that loads it.

The record is cut into eight pieces of eight samples. Each piece is one
ngspice run (one thread, its own folder) that first converts the sample
before the piece, from the register's reset, so that the piece's first
sample is converted after the true last word and with `top` and the
comparator in the state the previous conversion left; that first code is
kept only to count restart changes (a code that differs from the one the
previous piece gave the same sample with its true history). Sample 0's
predecessor is sample 63, the same phase of the periodic sine. The sine's
phase in each run puts sample FIRST + i at the sampling edge of conversion
i. `benches/fft.py` decodes the bits (each within 10 % of a rail, as for
every other bench), assembles the 64 codes and computes the one-sided
spectrum with no window: SNDR is the signal bin against every other bin but
DC, SFDR against the largest other bin, and ENOB = (SNDR - 1.76 dB) /
6.02 dB at the record's own amplitude, with no correction to full scale.
A record whose bins beside the signal hold more than -40 dBc is refused as
not coherent.

### 1.2 Checks of the figures

`tests/test_fft_bench.py`: a full-scale sine on an ideal 8-bit quantiser
(4096 points, 1021 cycles) gives SNDR within 0.2 dB of 49.92 dB and ENOB
within 0.05 bit of 8; a third harmonic at -30 dBc gives an SFDR of 30 dB to
0.1 dB, and of two spurs the larger sets the SFDR in either order; a
record of 7.3 cycles, a cycle count not prime to the points, 63 codes for
64 points, a code out of range and a missing or garbled code file fail.
Two cases are listed misses (strict xfail): a harmonic at -45 dBc reads
45.14 dB, and a third harmonic at -40 dBc beside a second at -50 dBc reads
39.88 dB, because the record's own quantisation error lies in the harmonic
bins. On the bench's own 64-point record the ideal quantiser gives 8.10 bit,
not 8.0: 64 points hold too few quantisation errors for the noise to be
white, so an ENOB from this record is known to about a tenth of a bit.

### 1.3 Cost and the CI form

One conversion of the extracted core with KLU costs 136 CPU-s at
tt_1v80_27c and 183 CPU-s at ss_1v62_m40c (`costs.md`, measured with
other runs on the machine, good to about 20 %). In make fft, with eight single-thread runs on the eight
cores, a piece of nine conversions took 1,230 to 1,400 s of wall time (140
to 155 s a conversion); in the first round, with the four runs of make
energy on the machine as well, 1,600 to 1,970 s. A record of 64 points
takes 72 conversions a corner with the restarts, about 10,000 to 11,000
CPU-s, and the four corners took 1 h 41 min (19:57 to 21:36 UTC) on the
eight cores. The allocation's fft line is 100 CPU-s, less than one
conversion, and CI's whole margin to its 60 minutes on two cores is about
ten minutes, so no point count fits: CI runs no FFT, and the `enob` row
stays in `signoff/pending` with the figures of make fft. The behavioural
short form `fft_model` (about 4 CPU-s a corner) runs in CI with its own
project row, `enob_model` (at least 7.5 bit), which never stands for
`fft.enob`.

### 1.4 Results

From `fft.md` (make fft, 64 points a corner; `fft_spectrum.png` shows the
spectrum at tt_1v80_27c):

| corner | `enob`, bit | `sndr_db` | `sfdr_db` | largest spur, bin | lag, ns | `enob_model` |
|---|---|---|---|---|---|---|
| tt_1v80_27c | 8.015 | 50.01 | 55.83 | 6 (2nd harmonic) | 8 | 8.078 |
| ss_1v62_m40c | 7.516 | 47.01 | 54.42 | 23 (3rd harmonic) | 131 | 8.078 |
| ss_1v62_125c | 8.094 | 50.49 | 59.63 | 1 | 42 | 8.071 |
| ff_1v98_125c | 7.833 | 48.91 | 57.89 | 1 | -8 | 8.078 |

The row (at least 7.5 bit) is met at every corner by make fft, at
ss_1v62_m40c by 0.016 bit. No sample changed its code when converted first
in a run from the register's reset against its conversion with the true
history (restart changes 0 at every corner).

The behavioural loop with the extracted weights gives the ideal array's
8.10 bit on this record: the weights move no code of the 64. The
comparator's noise (0.031 to 0.055 LSB) costs 0.02 to 0.03 bit. What the
transistor level loses beyond that (0.06 bit at tt_1v80_27c, 0.56 bit at
ss_1v62_m40c, 0.25 bit at ff_1v98_125c) is not in the loop. At
ss_1v62_m40c the codes' fundamental lags the input by 131 ns and the
largest spur is the third harmonic at -54.4 dBc: the sine (4.53 kHz, the
steepest the 10 kS/s rate allows) moves during the tracking period's last
time constants, and the VIN gates' resistance, highest just above VCM at
that corner (plan section 6), makes the lag depend on the level, a
distortion that a pure delay would not give. That is the likely cause, not
a shown one: no run with a slower sine or wider gates was made. At
ff_1v98_125c the spectrum has no dominant harmonic, and the cause of its
loss is not studied.

## 2 The energy bench

### 2.1 Method

`benches/energy.sp` drives the control words of a conversion of CODE after a
conversion of CODE (plan section 2's input history) by sources, with the
comparator clock held low: up to T0 the last word of CODE with SAMPLE_TOP
high, from an operating point; from T0 the reset period's midscale word;
SAMPLE rises 20 ns after T0 + 10 us and the plates track VIN, which stands
at the middle of the code; SAMPLE_TOP falls at T0 + 20 us and SAMPLE 20 ns
later, leaving the MSB test word; the decisions of bits 7 to 1 are applied
at 10 us intervals from T0 + 30 us, and the cycle closes at T0 + 100 us on
the last word. Conventional mode drives the SUB groups and SUBD together as
the MSB group and raises MAIN[k] when bit k is tested. The deck integrates
the current of VREF over the reset period, the tracking period, the MSB
test period and the eight decision periods. Energy per conversion is VREF
times that charge; the acquisition is the reset and tracking periods.

`benches/energy_cycle.py` (the command of bench `energy`) first reads every
capacitor of the extracted core from `$SIGNOFF_NETLIST`, with the MiM
units as ngspice evaluates them (the read of `linearity`), and merges the
extracted pieces of each net into one node: `top`, the 16 bottom-plate
groups, VREF's net, and every other net as one still node. The charge solve
(`sizing/energy.py`, class `Network`) steps through the same cycle for all
256 codes in each mode: the reset period with `top` held at VCM, tracking
with the plates at VIN and `top` held, then the MSB test and the decisions
with `top` floating on the charge it held when SAMPLE_TOP fell. The charge
from VREF in a transition is the change of charge on VREF's net and on every
group tied to VREF after it. On an ideal array the solve gives the
transition model's charges to 1e-9 (`tests/test_energy_bench.py`), and the
whole cycle averages 64 and 169.67 C0 VREF^2 (conventional: reset period
and decisions) and 63.5 and 106.17 C0 VREF^2 (split), a saving of 27.39 %,
the figure of review W4. `sizing/energy.py` gains the same cycle
(`cycle_charges`, `cycle_average`).

The run codes are weighed per mode with the least change from equal weights
under which the solve's energies of those codes average to the solve's
all-code average; with one code the weight is the ratio of the average to
that code's solve energy. `split_saving_pct` is the saving of the weighed
transistor-level energies, `split_saving_model_pct` the solve's over all
256 codes.

### 2.2 The CI form and make energy

One cycle on the extracted core with the clock held costs about 25 CPU-s
at tt_1v80_27c (two cycles, the capacitance read and the solve of 512
cycles took 49 CPU-s in one run, with the FFT runs on the machine), against 136
CPU-s for a conversion with
strobes. The allocation's energy line (200 CPU-s for the four corners)
carries about eight cycles, so CI runs one code in both modes at each
corner. Codes from 128 up save nothing (both modes switch alike once the
MSB is 1), so no single code stands for the average by itself; the CI code
is 85, and each mode's figure is the solve's all-code average scaled by the
bench's ratio to the solve at code 85. `make energy` runs 16 codes spread
evenly (8, 24, ..., 248) in both modes at every corner, 32 cycles a corner,
in about 20 minutes on four cores (with an FFT run sharing the machine).

The clean-clone CI run of commit 0b8edf5 printed `split_saving_pct` of
26.29, 26.46, 25.57 and 24.59 % (tt_1v80_27c, ss_1v62_m40c, ss_1v62_125c,
ff_1v98_125c) from the CI form, split / conventional 11.19 / 15.18,
10.05 / 13.67, 10.18 / 13.68 and 12.70 / 16.85 pJ, in 41 to 47 s a corner.

### 2.3 Results

From `energy.md` (make energy, 16 codes):

| corner | split, pJ | conventional, pJ | `split_saving_pct` | solve, all codes | split acquisition, pJ |
|---|---|---|---|---|---|
| tt_1v80_27c | 11.08 | 14.95 | 25.88 | 25.30 | 3.37 |
| ss_1v62_m40c | 9.95 | 13.48 | 26.18 | 25.49 | 3.07 |
| ss_1v62_125c | 10.13 | 13.59 | 25.46 | 25.49 | 3.15 |
| ff_1v98_125c | 12.79 | 16.87 | 24.22 | 25.10 | 3.73 |

The row asks for 37 % and is not met at any corner: the reset period of
plan section 2 returns the lowered groups to VREF with `top` held, which
costs about as much in both modes (63.5 and 64 C0 VREF^2 on an ideal
array) and takes the ideal whole cycle's saving from 37.4 % to 27.4 %, and
the extracted bottom-plate capacitance takes the solve's figure to 25.1 to
25.5 %. The row stays in `signoff/pending` as unmet.

### 2.4 The forms compared at tt_1v80_27c

| form | split, pJ | conventional, pJ | saving |
|---|---|---|---|
| ideal array, C0 = Ca/256 = 9.87 fF, whole cycle (`cycle_average`) | 5.43 | 7.47 | 27.39 % |
| charge solve on the extracted capacitances, all 256 codes | 10.78 | 14.43 | 25.30 % |
| transistor level, 16 codes weighed (make energy) | 11.08 | 14.95 | 25.88 % |
| transistor level, code 85 scaled (the CI form; `signoff sim` at tt_1v80_27c) | 11.19 | 15.18 | 26.29 % |

The extracted energies are about twice the ideal array's: each group's
bottom plate has 19 to 178 fF to the still nets (0.49 pF for the MSB group
in all, mostly to VSS) and couples to the other groups (0.17 pF between the
MSB group and the main half), and both are charged from VREF as the plates
move. The weighed transistor-level energies lie 3 to 8 % above the
solve's across the corners; the solve holds no device capacitance (the
switches' junctions and overlaps on the bottom plates), the likely cause,
not a shown one. Per code at tt_1v80_27c the transistor level lies from 10 %
above the solve (code 8, split) to 8 % below it (code 248, conventional)
(`energy.md`); the weighed savings differ by 0.6 points.

The acquisition's share at tt_1v80_27c: split 3.37 pJ, conventional 3.40 pJ
(transistor level, weighed), against 2.03 and 2.05 pJ for 63.5 and 64
C0 VREF^2 of the ideal array. In conventional mode the codes from 128 up
return no group in the reset period, and their acquisition is slightly
negative (-0.06 to -0.26 pJ): the plates' junctions give charge back to
VREF while tracking.

### 2.5 The MSB test by hand

The review's formula for the conventional MSB test with bottom-plate
sampling, (Ca/2) VREF ((VREF - VIN) - (VREF/2 - VIN) a), with Ca = 2.5273 pF
and a = 0.8441 read from the solve's network at tt_1v80_27c, gives 2.07 pJ
at code 120 (VIN 120.5 LSB) and Ca VREF^2/4 = 2.05 pJ at mid-scale. The
bench's MSB test period at code 120 in conventional mode draws 3.77 pJ,
1.82 times the formula. The formula counts the array alone; adding the MSB
group's bottom-plate capacitance to the still nets (0.494 pF, charged from
VIN to VREF) and its coupling to the main half (0.170 pF, which sees the
whole VREF as one side rises and the other falls), with the group's own
capacitance to `top` (1.263 pF) in place of Ca/2, gives 3.46 pJ; the
charge solve gives 3.46 pJ and the bench 3.77 pJ (1.09 times). Over the 16
codes the bench lies between 0.79 and 1.12 times that fuller hand figure
(`energy.md`, last table), lowest where VIN is near VREF and the plates
hardly move. A factor of two or a swapped sense would show in either
column; the formula alone would have flagged one here, and the cause is
the bottom-plate capacitance, not the bench.

## 3 Not done, and misses

- `fft` does not run in CI at any point count (section 1.3); `enob` is
  met only by make fft, outside CI, and stays in `signoff/pending`.
- ENOB at ss_1v62_m40c is 7.516 bit, 0.016 above the row, with the input
  near the Nyquist frequency; a slower sine, more points, mismatch samples
  and the crossings (slow and cold at low supply and so on) were not run.
  The 64-point record itself is good to about a tenth of a bit (an ideal
  quantiser reads 8.10).
- The cause of the third harmonic at ss_1v62_m40c and of the ff_1v98_125c
  loss is given as likely, not shown.
- `energy_saving` is unmet at every corner (24.2 to 26.2 % against 37 %),
  out of reach with the reset period; no attempt to reach it was made (the
  slowed VIN gates that cost no reference energy did not meet the track
  rows, `acquisition.md`).
- The CI form of `energy` runs one code (85) in both modes, each scaled to
  the charge solve's all-code average; with it the CI figure at
  tt_1v80_27c, 26.29 %, is 0.41 points above make energy's 16 codes.
- The charge solve holds no device capacitance and treats every net other
  than `top`, the groups and VREF as still, including the control lines
  that switch.
- The make fft run used `benches/fft.py` as it stood before it wrote
  `fft_figures.txt`: the figures of `fft.md` were worked out again from the
  run's records with `benches/fft.py --codes`, the same code, and agree
  with those the run printed. The make energy run used the working tree
  before `run_ngspice`, `signoff_files` and `whole` moved to
  `benches/bench_output.py`; no figure depends on the move.
- Two test cases of `fft.py` are strict xfails (section 1.2).
