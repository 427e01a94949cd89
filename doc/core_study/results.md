# sar_core: settling, supply current and acquisition

The core schematic (`netlist/sar_core.spice`) joins `cdac`, `bp_row`,
`top_reset` and `comparator` with the top plate as one node, and the XSPICE
register of `benches/sar_logic.spice` runs it. The benches below run on that
schematic as the rows `settle/schematic`, `current/schematic`,
`track_*/schematic`, `hold_droop/schematic` and `rail_alternation_*/schematic`
until the core was laid out. Sections 1 to 5 are figures of the schematic;
section 6 gives those of the extracted core, on which the rows now stand.

## 1 Settling

`benches/settle.sp` applies the MSB test step and the first down transition and
`benches/settle.py` reports the time from the DAC edge until `top` stays within
0.5 LSB of its value after the same step has been held for 50 us. The figures
are from the signoff run of the clean-clone `bash .ci/run` of commit 738e922.

| corner | MSB test (us) | first down transition (us) | `time_us` |
|---|---|---|---|
| tt_1v80_27c | 0.0095 | 0.0039 | 0.0095 |
| ss_1v62_m40c | 0.0147 | 0.0066 | 0.0147 |
| ss_1v62_125c | 0.0122 | 0.0064 | 0.0122 |
| ff_1v98_125c | 0.0058 | 0.0036 | 0.0058 |

The row allows 5 us. The switch study's lumped array gave 9.3 ns to 19.0 ns for
the same steps (`doc/switch_study/results.md`, table 3).

## 2 Supply current

`benches/current.sp` integrates the charge from VDD, VREF and VCM over one
conversion at 10 kS/s with VIN = 128.37/256 VREF, the register in split mode.
The last 2.5 us of the final decision phase, when nothing switches, give the
held-state leakage. The figures below are from `signoff sim
signoff/sar_core.toml current` on the commit that added this file, when the
comparator was extracted with capacitance only and a replica comparator with its
own supply gave the comparator's share. The code was 128 at every corner.

| corner | `avg_ua` | `comparator_ua` | `leakage_ua` | charge from VDD (pC) | from VREF (pC) | from VCM (pC) |
|---|---|---|---|---|---|---|
| tt_1v80_27c | 0.1221 | 0.0773 | 0.00059 | 8.922 | 3.285 | -0.005 |
| ss_1v62_m40c | 0.1127 | 0.0671 | 0.00050 | 7.772 | 3.498 | 0.001 |
| ss_1v62_125c | 0.1190 | 0.0726 | 0.00141 | 8.372 | 3.527 | -0.001 |
| ff_1v98_125c | 0.1485 | 0.0942 | 0.01362 | 11.747 | 3.090 | -0.014 |

The row allows 5 uA. The comparator takes 60 % to 63 % of the current.

While the deck held the replica, `signoff run` brought the comparator's RC
extraction into the run for it, and the core's schematic took that extraction
in place of the comparator's schematic, because ngspice keeps the first
definition of a subcircuit. The figures above and those of the clean-clone CI
run of commit fbdb5da (`avg_ua` = 0.1209 at tt_1v80_27c) include it. A replica
on the RC netlist took about 3.5 minutes a corner on two cores, more than the
rest of the bench, so the replica is gone, and the comparator's share is taken
from the `comparator` bench's charge a decision (below). Without it the core
runs on its schematic throughout, comparator included: the clean-clone CI run
of commit 23db2af gives `avg_ua` from 0.0691 uA (ss_1v62_m40c) to 0.0950 uA
(ff_1v98_125c), 0.0735 uA at tt_1v80_27c. The longest step was raised from
50 ns to 500 ns: on the netlist with the RC comparator at tt_1v80_27c the bench
gave `avg_ua` = 0.12077 and `leakage_ua` = 0.000589 in 64 CPU-s against 0.12075
and 0.000589 in 85 CPU-s with the 50 ns step (ngspice outside signoff on the
netlist of the fbdb5da CI run's `current` bench, under signoff's start-up file).

### Integration method

The bench first ran with ngspice's default trapezoidal rule (signoff run of the
clean-clone `bash .ci/run` of commit 738e922). There the currents from VDD and
from the replica's supply alternated by about 20 uA from one time point to the
next in the held state at ss_1v62_125c, while the mean of VDD, VREF and VCM
together was 1.41 nA, and the integrals read the
ringing at their window edges: `leakage_ua` came out as 0.467 at ss_1v62_125c
and -0.023 at tt_1v80_27c, and `comparator_ua` exceeded `avg_ua` at
ff_1v98_125c (0.098 against 0.094). The deck of that run at ss_1v62_125c was
run again outside signoff, under signoff's start-up file, with the supply
currents written out: a plain trapezoid over the written time points gives
3.284 fC from VDD over the held window, against 1,134 fC from the measure. With
`.option method=gear` the ringing is gone and the measure and the written points
agree (3.354 fC and 3.287 fC from VDD over the held window, 8.372 pC and
8.372 pC over the conversion). The comparator bench
was run once both ways at tt_1v80_27c (sample 1): `charge_fc` moved from 889.9
to 883.7, so that bench keeps the default rule.

### Second calculations

- Comparator share. The `comparator` bench draws 891.7 fC from VDD in one clock
  cycle at tt_1v80_27c (mean of its 40 samples in the same CI run). A conversion
  has ten comparator cycles, 8.92 pC, against 7.73 pC from the replica, a ratio
  of 0.87. At the other corners the ratio is 0.86 (ss_1v62_m40c), 0.88
  (ss_1v62_125c) and 0.91 (ff_1v98_125c). The replica sees a small overdrive
  and changes its output state less often than the bench's search does.
- Leakage. The switch study's held states draw 0.26 nA to 7.05 nA at
  ss_1v62_125c and 7.2 nA to 80 nA at ff_1v98_125c from the supplies, without
  the comparator (`doc/switch_study/results.md`, table 4); the core's
  1.41 nA and 13.6 nA lie inside those ranges.

## 3 Acquisition

### 3.1 Sequence

The register spends the first of the ten periods on a reset period. On the
edge that ends the last decision it sets the midscale word (MAIN all low, SUB
and SUBD high, in both modes) and raises SAMPLE_TOP with SAMPLE low, so the
bottom plates move from the last word to midscale through the VREF and VSS
devices while the reset holds `top`. SAMPLE rises one period later and the core
tracks VIN for one period. At the end of that period SAMPLE_TOP falls, and
SAMPLE 21 ns later (the 20 ns non-overlap and one gate). SAMPLE is generated as
the delayed AND of SAMPLE_TOP and the inverse of the reset phase, so it is never
high without SAMPLE_TOP except in the non-overlap after SAMPLE_TOP falls.
`tests/test_sar_logic.py` checks this order and the midscale word from the edge
that raises SAMPLE_TOP until the MSB test.

With the new register the schematic core converts VIN = 128.37/256 VREF to 128
at every corner. Run entirely on schematics (`signoff sim signoff/sar_core.toml
current --schematic`), the charge from VREF over the conversion at
tt_1v80_27c is 3.256 pC against 3.251 pC with the register without a reset
period. The register without it also set the midscale word 20 ns before
SAMPLE rose, long enough for the switches to return the lowered groups to VREF,
so that register drew the same charge. `settle` does not use the register and is
unchanged.

### 3.2 Reset period against slowed VIN gates

`doc/core_study/acquisition.py` runs `doc/core_study/acquisition.sp` on the
schematic core at ss_1v62_m40c and ff_1v98_125c in three forms and writes
`doc/core_study/acquisition.md`. The forms are the reset period with the drawn
`bp_switch`; the sequence without a reset period, SAMPLE 20 ns after
SAMPLE_TOP and a register that holds the last word until tracking starts; and
that sequence with `doc/core_study/bp_switch_slow.spice`, a copy of `bp_switch`
whose transmission-gate gates are charged through 0.42 um by 8 um devices.
Each form runs the full-scale histories of the `track` bench (code 0's last word
into VIN = VREF, code 255's into VIN = 0) and codes 2, 85, 128, 170 and 253
converted after themselves. The VREF energy is that drawn from the edge that
ends the last decision until SAMPLE_TOP falls, in units of C0 VREF^2 with C0 the
drawn unit at the corner. The table below gives the worst of the seven cases
for each figure.

| corner | form | above VDD (V) | below VSS (V) | sampled error (LSB) | VREF energy of acquisition, codes 85 / 128 / 170 (C0 VREF^2) |
|---|---|---|---|---|---|
| ss_1v62_m40c | reset period | 0.000 | 0.416 | 0.006 | 85.4 / 65.1 / 39.9 |
| ss_1v62_m40c | no reset period | 0.709 | 0.657 | 0.001 | -3.7 / -4.6 / -6.5 |
| ss_1v62_m40c | no reset period, slowed VIN gates | 0.613 | 0.240 | 0.000 | -0.4 / 0.0 / -0.6 |
| ff_1v98_125c | reset period | 0.000 | 0.151 | 0.011 | 87.0 / 72.1 / 44.7 |
| ff_1v98_125c | no reset period | 0.880 | 0.798 | 0.031 | -2.0 / -4.4 / -3.6 |
| ff_1v98_125c | no reset period, slowed VIN gates | 0.694 | 0.156 | 0.035 | -2.1 / -0.8 / -2.9 |

The core keeps the reset period. It is the only form that keeps `top` below VDD
in every case, and slowed VIN gates of a size that fits the cell still let the
plates move in tens of nanoseconds, faster than the reset pulls `top` back, so
`top` rises 0.61 V above VDD at ss_1v62_m40c and 0.69 V at ff_1v98_125c. The reset period costs VREF energy: returning the SUB units that
code c's last word holds low takes about that many C0 VREF^2 (85.4 against 85
units for code 85, 65.1 against 63 for code 128, 39.9 against 42 for code 170 at
ss_1v62_m40c), 63.5 C0 VREF^2 on average over the codes when each code follows
itself. Without the reset period this energy is not drawn, so the slowed gates
would be the cheaper form if they met the rows.

Two cases cost more than the returned units: a sample of VIN at 0 after code
255 draws 13.7 C0 VREF^2 at ss_1v62_m40c and 86.8 at ff_1v98_125c, and code 2
after itself 143 and 202 against 126 units. In both the SUB groups sit at VREF
when SAMPLE rises, the VIN gates turn on at once, and the VREF devices turn off
only after the inverse of SAMPLE has fallen, so VREF drives VIN through the
switch for a few nanoseconds.

### 3.3 Excursion when SAMPLE falls

The reset period removes the excursion of the tracking step: `top` now stays
below VDD in every case, where the sequence without it went 0.71 V above VDD and
0.66 V below VSS at ss_1v62_m40c. A second excursion remains at the fall of
SAMPLE, when the plates go from VIN to the MSB test word with `top` floating.
With VIN at VREF the VSS devices (1 um by 0.15 um) pull the MAIN groups down
within about 2 ns. The SUB groups, already at VREF, are released by the VIN gates
and held by their VREF devices (2 um by 0.35 um), which turn on about as soon
but cannot supply the charge as fast. The SUB plates follow `top` down by up to
1 V and recover over about 10 ns, and `top` reaches 0.416 V below VSS at
ss_1v62_m40c before it settles at its MSB test value of 9 mV. The charge
on `top` is kept, so the sample is not lost (sampled error 0.0008 LSB), but the
rows `track_undershoot` and `rail_alternation_excursion` are missed.

Changes to `bp_switch` were tried on the schematic in the case of code 0's last
word into VIN = VREF at ss_1v62_m40c, with the lowest `top` reached:

| change to `bp_switch` | lowest `top` (V) |
|---|---|
| as drawn | -0.414 |
| inverter of SAMPLE 4 um wide | -0.464 |
| NOR pull-up devices 1.5 um long | -0.496 |
| VREF device 4 um wide | -0.421 |
| NOR driven by SAMPLE delayed through an inverter with a 0.42/8 pull-down | -0.433 |
| VSS device 0.42/0.15 | -0.405 |
| VSS device 1/0.5 | -0.443 |
| VSS device 0.5/0.5 | -0.217 |
| VSS device 0.42/0.5 | -0.112 |

Only a weaker VSS device helps, by slowing the fall of the MAIN groups so the
SUB groups' VREF devices keep up, and the result depends on the device in a way
that is not monotonic. The mend needs a redrawn `bp_switch` and a check at every
corner and crossing. It is not made here, and the two rows stay in
`signoff/pending`.

### 3.4 Benches

The three benches run on the core's schematic at their rows' corners, with the
comparator clock held low. The rows' schematic items in `signoff run` and
`signoff sim --schematic` take the comparator's schematic; the figures in that
column are from the clean-clone CI run of commit 23db2af and agree with
`signoff sim signoff/sar_core.toml BENCH --schematic`. The column with the
comparator's RC extraction comes from ngspice run outside signoff on the
netlist that signoff built for the `current` bench of the CI run of commit
fbdb5da, which held the extraction, under signoff's start-up file with the
decks as committed. The CPU time is that of one run, ngspice on one core.

| bench | corner | with the schematic comparator | CPU s | with the RC comparator | CPU s |
|---|---|---|---|---|---|
| `track` | ss_1v62_m40c | overshoot 0 V, undershoot 0.416 V, track error 0.0008 LSB | 54 | 0 V, 0.405 V, 0.0002 LSB | 99 |
| `track` | ff_1v98_125c | overshoot 0 V, undershoot 0.151 V, track error 0.012 LSB | 41 | 0 V, 0.142 V, 0.032 LSB | 94 |
| `hold` | tt_1v80_27c | droop 0.038 LSB | 7 | 0.031 LSB | 14 |
| `hold` | ss_1v62_m40c | droop 0.030 LSB | 7 | 0.024 LSB | 15 |
| `hold` | ss_1v62_125c | droop 0.090 LSB | 7 | 0.082 LSB | 15 |
| `hold` | ff_1v98_125c | droop 0.175 LSB | 7 | 0.156 LSB | 15 |
| `alternate` | tt_1v80_27c | code shift 0, excursion 0.346 V, codes 2 and 254 | 70 | 0, 0.330 V, 2 and 253 | 198 |
| `alternate` | ss_1v62_m40c | code shift 0, excursion 0.410 V, codes 2 and 253 | 70 | 0, 0.400 V, 2 and 253 | 221 |
| `alternate` | ss_1v62_125c | code shift 0, excursion 0.297 V, codes 2 and 253 | 70 | 0, 0.279 V, 2 and 253 | 193 |
| `alternate` | ff_1v98_125c | code shift 0, excursion 0.274 V, codes 2 and 254 | 70 | 0, 0.239 V, 1 and 253 | 197 |

The CPU time with the schematic comparator is from `signoff sim ... --schematic`
with the longest steps of 100 ns in `track` and 50 ns in `alternate`; the
committed steps cost less (below).

The longest steps are 1 us in `track`, 200 ns in `hold` and 500 ns in
`alternate`. With 100 ns in `track` and 50 ns in `alternate` the figures at
tt_1v80_27c agreed within 0.2 mV in the excursions and exactly in the codes and
the sampled error, at up to twice the cost. The largest excursion in `alternate` comes
with the high input, as in case 1 of `track`. The droop is largest with VIN at
VREF, where `top` stands near VSS and the off reset devices see VCM across them.

The hand checks are tests in `tests/test_acquisition_benches.py` on outputs
recorded from the runs with the schematic comparator (`tests/cases`). The step
of `top` when the word goes from code 0's last word to midscale is 0.738 V at
ss_1v62_m40c, 0.93 of VREF x 127/256 x the attenuation, the rest taken by the
reset that turns on at the same edge. The droop at ff_1v98_125c, 0.175 LSB, is
1.30 times the charge that VCM takes through the off reset over the capacitance
of `top` (0.135 LSB), the rest being junction leakage of `top`. The codes at
ss_1v62_m40c equal those of the behavioural loop of `sizing/sar_model.py` (2 and
253). The core converts 253.5 LSB to 254 with the schematic comparator at
tt_1v80_27c and ff_1v98_125c, and 2.5 LSB to 1 with the RC comparator at
ff_1v98_125c, one code from the loop; the cause is not found, and the test at
tt_1v80_27c stands as a listed miss.

## 4 Crossings

Both benches were run once on the schematic where the ranges of the
specification cross, with `signoff sim doc/core_study/crossings.toml settle`
and `signoff sim doc/core_study/crossings.toml current` on the commit that added
this section. The corners of `crossings.toml` are those of the comparator's
crossings.

| crossing | `time_us` | `avg_ua` | `comparator_ua` | `leakage_ua` | code |
|---|---|---|---|---|---|
| tt_1v80_27c | 0.0095 | 0.1221 | 0.0773 | 0.00059 | 128 |
| ss_1v98_m40c, high passives | 0.0100 | 0.1406 | 0.0846 | 0.00073 | 128 |
| ff_1v62_125c, low passives | 0.0079 | 0.1155 | 0.0727 | 0.01053 | 128 |
| ss_1v62_m40c, low passives | 0.0102 | 0.1023 | 0.0671 | 0.00050 | 128 |

Every crossing meets both rows with a wide margin, so none is added as a row.

The `hold` bench, the shortest of the acquisition benches, was run at the same
crossings with `signoff sim doc/core_study/crossings.toml hold --schematic`. The
droop is 0.038 LSB at tt_1v80_27c, 0.029 LSB at ss_1v98_m40c with high
passives, 0.217 LSB at ff_1v62_125c with low passives and 0.044 LSB at
ss_1v62_m40c with low passives. ff_1v62_125c keeps the row (0.25 LSB) but is
over the design target of 0.1 LSB and above the specification's own corners
(0.175 LSB at most, ff_1v98_125c), because the LSB at 1.62 V is 18 % smaller
while the hot, fast devices leak about as much; it is not added as a row. `track` and `alternate` were not run at the
crossings.

On the extracted core, `settle` and `hold` were run at the same crossings
with `signoff sim doc/core_study/crossings.toml settle` and `... hold` on
commit 102a16c with the configuration of commit 0745f00 (the layout of
commit 8824e9b, the decks unchanged since).

| crossing | `time_us` | `droop_lsb` |
|---|---|---|
| tt_1v80_27c | 0.0227 | 0.031 |
| ss_1v98_m40c, high passives | 0.0173 | 0.028 |
| ff_1v62_125c, low passives | 0.0208 | 0.128 |
| ss_1v62_m40c, low passives | 0.0305 | 0.035 |

Both rows hold at every crossing; the droop at ff_1v62_125c, 0.128 LSB, is
over the design target of 0.1 LSB as on the schematic (0.217 LSB) and inside
the row. `current`, `track` and `alternate` were not run at the crossings on
the extracted core.

## 5 Not yet run

Inputs other than the one near mid-scale for `current`, and a settle run with
VIN at VDD, where the first transition goes up, have not been run, on the
schematic or the extracted core.

## 6 The extracted core

`sar_core` is laid out by `layout/sar_core.tcl` (137.44 um by 246.60 um,
33,893 um2) and extracted with RC. Every core bench now runs on that netlist
at its rows' corners, with KLU and the steps of `doc/core_study/costs.md`.
The figures below come from `signoff sim signoff/sar_core.toml BENCH` on
commit 8824e9b (the layout and the decks as committed there), one bench a
run; the schematic column is the clean-clone CI run of commit bb6fefd.

| figure | corner | schematic | extracted |
|---|---|---|---|
| `settle.time_us` | tt_1v80_27c | 0.0095 | 0.0227 |
| | ss_1v62_m40c | 0.0147 | 0.0299 |
| | ss_1v62_125c | 0.0122 | 0.0235 |
| | ff_1v98_125c | 0.0058 | 0.0135 |
| `current.avg_ua` | tt_1v80_27c | 0.0735 | 0.1585 |
| | ss_1v62_m40c | 0.0691 | 0.1460 |
| | ss_1v62_125c | 0.0737 | 0.1597 |
| | ff_1v98_125c | 0.0950 | 0.1933 |
| `current.leakage_ua` | ff_1v98_125c | | 0.0167 |
| `hold.droop_lsb` | tt_1v80_27c | 0.038 | 0.031 |
| | ss_1v62_m40c | 0.030 | 0.026 |
| | ss_1v62_125c | 0.090 | 0.087 |
| | ff_1v98_125c | 0.175 | 0.109 |
| `track` overshoot, undershoot (V), error (LSB) | ss_1v62_m40c | 0, 0.416, 0.0008 | 0, 0.018, 0.0004 |
| | ff_1v98_125c | 0, 0.151, 0.012 | 0, 0, 0.020 |
| `alternate` shift (LSB), excursion (V), codes | tt_1v80_27c | 0, 0.346, 2 2 254 254 | 0, 0, 3 3 254 254 |
| | ss_1v62_m40c | 0, 0.410, 2 2 253 253 | 0, 0.0047, 3 3 254 254 |
| | ss_1v62_125c | 0, 0.297, 2 2 253 253 | 0, 0, 3 3 254 254 |
| | ff_1v98_125c | 0, 0.274, 2 2 254 254 | 0, 0, 3 3 254 254 |

The clean-clone CI run of commit 936cf41, whose signoff met every one of
these rows, gave `settle.time_us` of 0.0225, 0.0295, 0.0310 and 0.0134 us
(tt_1v80_27c, ss_1v62_m40c, ss_1v62_125c, ff_1v98_125c), `current.avg_ua`
of 0.1585, 0.1460, 0.1597 and 0.1933 uA, `hold.droop_lsb` of 0.031, 0.026,
0.087 and 0.109 LSB, `track` undershoot 0.018 V and error 0.0004 LSB at
ss_1v62_m40c and 0 V and 0.020 LSB at ff_1v98_125c with no overshoot, and
no code shift with an excursion of 0.0044 V at ss_1v62_m40c and none
elsewhere. The settling time at ss_1v62_125c (0.0310 us against 0.0235 us
in the run above, on the same layout) is where `top` first stays inside the
0.5 LSB band, which moves by a step of the waveform when the settled value
lies near the band's edge.

Every core row holds on the extracted core, the two that the schematic
missed included: `top` falls at most 0.018 V below VSS when SAMPLE falls
(0.416 V on the schematic), so `track_undershoot` and
`rail_alternation_excursion` are met and leave `signoff/pending`. Why the
extracted core does not show the race of section 3.3 is not studied here;
the extraction adds wiring resistance and capacitance to the bottom-plate
nets and the drivers' gates, which slows the VSS devices' pull on the MAIN
groups, and that is a likely cause, not a shown one. The schematic's
undershoot stays recorded in section 3.3 as the schematic's behaviour.

Settling takes about twice as long as on the schematic, whose top plate is
one node, and stays below 30 ns against the row's 5 us. The current doubles
because the extracted core holds the extracted comparator and its wiring,
where the schematic core held the comparator's schematic (section 2). The
codes 3 and 254 of the extracted column, one above the behavioural loop of
`sizing/sar_model.py` (2 and 253), came from the deck: its `rshunt=1e12`
shunts each of the 396 pieces into which the extraction cuts `top`, and they
drew 0.9 mV from the floating `top` every 10 us. With `rshunt=1e15` the
extracted core converts 2.5 LSB to 2 and 253.5 LSB to 253 at tt_1v80_27c,
with no shift and no excursion (`linearity.md` section 5); CI runs the
other corners.

The per-bit loading on the extracted core is in `bitload.md`: the channel
and the top route add less than 0.0001 fF per unit to any group's
capacitance to `top`, against the extracted `cdac` alone.

## 7 The clean-clone CI run of commit ee3934a

The run (3,141 s on two cores, `costs.md`) met every core row on the
extracted core. `settle.time_us` was 0.0227, 0.0298, 0.0235 and 0.0134 us
(tt_1v80_27c, ss_1v62_m40c, ss_1v62_125c, ff_1v98_125c), `current.avg_ua`
0.1628, 0.1477, 0.1558 and 0.1937 uA, `hold.droop_lsb` 0.031, 0.026, 0.087
and 0.109 LSB, and `noise.noise_lsb` 0.041, 0.031, 0.053 and 0.055 LSB.
`track` gave no overshoot, 0.018 V of undershoot and 0.0004 LSB of error at
ss_1v62_m40c, and 0, 0 V and 0.020 LSB at ff_1v98_125c. `alternate`
converted 2.5 LSB to 2 and 253.5 LSB to 253 after both histories at every
corner, the behavioural loop's codes, with no shift and an excursion of
0.0045 V at ss_1v62_m40c and none elsewhere. `linearity` met its row with a
yield of 1 at both corners (DNL 0.027 to 0.105 LSB, INL 0.022 to 0.071 LSB
over the 40 samples). The current differs from that of the run of
936cf41 (0.1585 uA at tt_1v80_27c) by up to 3 % on the same layout and
deck; Magic's extraction of the layout differs between runs
(`linearity.md` section 4), which is the likely cause, not a shown one.


## 8 The FFT and the whole cycle's energy

The coherent FFT (`fft`, `make fft`) and the reference energy of the whole
cycle (`energy`, in CI with one code and in `make energy` with 16) are in
`conversion_study.md`, with their tables in `fft.md` and `energy.md`.
