# sar_core schematic: settling and supply current

The core schematic (`netlist/sar_core.spice`) joins `cdac`, `bp_row`,
`top_reset` and `comparator` with the top plate as one node, and the XSPICE
register of `benches/sar_logic.spice` runs it. Both benches below run on that
schematic as the rows `settle/schematic` and `current/schematic`, which stay
pending until the core is laid out.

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
A replica comparator with its own supply gives the comparator's share, and the
last 2.5 us of the final decision phase, when nothing switches, give the
held-state leakage. The figures are from `signoff sim signoff/sar_core.toml
current` on the commit that added this file. The code was 128 at every corner.

| corner | `avg_ua` | `comparator_ua` | `leakage_ua` | charge from VDD (pC) | from VREF (pC) | from VCM (pC) |
|---|---|---|---|---|---|---|
| tt_1v80_27c | 0.1221 | 0.0773 | 0.00059 | 8.922 | 3.285 | -0.005 |
| ss_1v62_m40c | 0.1127 | 0.0671 | 0.00050 | 7.772 | 3.498 | 0.001 |
| ss_1v62_125c | 0.1190 | 0.0726 | 0.00141 | 8.372 | 3.527 | -0.001 |
| ff_1v98_125c | 0.1485 | 0.0942 | 0.01362 | 11.747 | 3.090 | -0.014 |

The row allows 5 uA. The comparator takes 60 % to 63 % of the current.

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

## 3 Crossings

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

## 4 Not yet run

The extracted core waits for the core layout. Inputs other than the one near
mid-scale for `current`, and a settle run with VIN at VDD, where the first
transition goes up, have not been run.
