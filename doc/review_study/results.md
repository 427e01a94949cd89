# Reset-switch leakage and a late MSB test word

The decks are written into this folder by the `gen_*.sh` scripts (`unit_cap*.sp` and `vth_ff.sp` are hand-written) and run here as `ngspice -b deck.sp` (ngspice-45), one thread each through the local `.spiceinit`. Nothing in them is random, so no seeds are needed, and every analysis is bounded by step count. Each run took 5 to 8 s. The `*_report.py` scripts turn the `.dat` and `.log` outputs into the tables below. Models come from `combined/sky130.lib.spice` (tt, ss, ff).

Three points apply to every table:

- In the combined library the ss and ff sections load `parameters_cap_nom.spice`, so the MiM value does not follow the corner. The cap_low and cap_high values come from `unit_cap_low.sp` and `unit_cap_high.sp`, which load the kit's parameter files by hand.
- The leakage decks set `gmin=1e-15`. With the default 1e-12 S, a first run read 1.8 pA at 1.8 V on every junction, which is more than the real junction current at 27 C.
- Drain diffusions are 0.29 um long (`ad = 0.29*W`, `pd = 2*W + 0.58`), so junction leakage is included. Real layout areas will shift the pA-level floor.

## Unit capacitor

| parameter set | unit 4 x 4 | 256 units | deck |
|---|---|---|---|
| nominal (tt, ss and ff in the combined library) | 34.45 fF | 8.82 pF | unit_cap.sp |
| cap_low | 29.27 fF | 7.49 pF | unit_cap_low.sp |
| cap_high | 40.18 fF | 10.29 pF | unit_cap_high.sp |

The model widens each side by 0.15 um at 2 fF/um², so a unit is 34.4 fF rather than 32 fF, and the array is 8.8 pF rather than 8.2 pF.

**Converting charge to LSB.** A charge Q taken from `top` moves it by Q/(Ca + Cp). One LSB at `top` is α·VREF/256, where α = Ca/(Ca + Cp). So the error is Q/(Cu·VREF) LSB, whatever the parasitic. One LSB is 68.2 fC at 1.98 V, 62.0 fC at 1.80 V and 55.8 fC at 1.62 V. The 0.25 LSB budget at ff_1v98_125c is therefore 17.0 fC, or 14.5 fC with cap_low.

## Case 1: leakage of the top-plate reset gate

**Bias of the off gate, with the other side at VCM = 0.99 V.**

- **`top` = VDD (VIN = 0, MSB test):**
  - The PMOS has `top` as its source, so VSG = 0, VSD = 0.99 V and VBS = 0. This device leaks. Its `top`-side junction is at zero bias.
  - The NMOS has VGS = -0.99 V and VSB = 0.99 V, so it is deep off. Its `top`-side n+ junction is reverse biased by 1.98 V.
- **`top` = 0 (VIN = VREF):**
  - The NMOS has `top` as its source, so VGS = 0, VDS = 0.99 V and VSB = 0. This device leaks.
  - The PMOS has VSG = -0.99 V and the well 0.99 V above its source. Its `top`-side p+ junction is reverse biased by 1.98 V.
- **Direction:** in both cases the current pulls `top` toward VCM.

**Only the MSB period reaches a rail.** In period k the residue is at most VREF/2^k. From the second period on, the leaking device therefore has at least 0.5 V of reverse gate drive. The "binary walk" columns sum I(VCM ± VREF/2^k)·10 us over the 8 deciding periods, which is the envelope for an input near zero (or near full) scale. The "80 us at full swing" columns are the pessimistic bound the review used. With the 10 % top parasitic, `top` only reaches 1.89 V and the PMOS sees VSG = -0.09 V; that is the last column.

### Off current into the `top`-side terminal (leak_ff_1v98_125c.sp, leak_tt_1v80_27c.sp, leak_ss_1v62_125c.sp; W = 1 um; positive means current leaving `top`)

| corner | L (um) | NMOS, top = VDD | PMOS, top = VDD | NMOS, top = 0 | PMOS, top = 0 | gate N1+P2, top = VDD | gate N1+P2, top = 0 |
|---|---|---|---|---|---|---|---|
| ff_1v98_125c | 0.15 | 13.2 pA | 3.45e+04 pA | -87.1 pA | -16.9 pA | 5.8e+04 pA | -110 pA |
| ff_1v98_125c | 0.18 | 13.2 pA | 3.8e+03 pA | -6.34 pA | -12.1 pA | 2.65e+03 pA | -25.2 pA |
| ff_1v98_125c | 0.25 | 13.2 pA | 21.6 pA | -11.2 pA | -11.6 pA | 32.7 pA | -30 pA |
| ff_1v98_125c | 0.35 | 13.2 pA | 1.48 pA | -23.2 pA | -12 pA | 14.6 pA | -42.8 pA |
| ff_1v98_125c | 0.5 | 13.2 pA | 0.317 pA | -25.2 pA | -13.2 pA | 13.4 pA | -46.3 pA |
| ff_1v98_125c | 1.0 | 13.2 pA | 0.0505 pA | -9.97 pA | -11.9 pA | 13.2 pA | -29.1 pA |
| tt_1v80_27c | 0.15 | 0.003 pA | 32.9 pA | -0.0933 pA | -1.35 pA | 37.2 pA | -1.36 pA |
| tt_1v80_27c | 0.18 | 0.003 pA | 0.892 pA | -0.00506 pA | -0.146 pA | 0.346 pA | -0.741 pA |
| tt_1v80_27c | 0.25 | 0.003 pA | 0.00264 pA | -0.0231 pA | -0.0211 pA | 0.00486 pA | -0.0265 pA |
| tt_1v80_27c | 0.35 | 0.003 pA | 0.000147 pA | -0.0765 pA | -0.153 pA | 0.0031 pA | -0.27 pA |
| tt_1v80_27c | 0.5 | 0.003 pA | 2.6e-05 pA | -0.102 pA | -0.556 pA | 0.00302 pA | -0.837 pA |
| tt_1v80_27c | 1.0 | 0.003 pA | 3.47e-06 pA | -0.028 pA | -0.149 pA | 0.00301 pA | -0.127 pA |
| ss_1v62_125c | 0.15 | 13.2 pA | 1.8e+03 pA | -3.27 pA | -11.8 pA | 2e+03 pA | -22.4 pA |
| ss_1v62_125c | 0.18 | 13.2 pA | 168 pA | -1.31 pA | -11.5 pA | 128 pA | -20.3 pA |
| ss_1v62_125c | 0.25 | 13.2 pA | 3.17 pA | -3.49 pA | -11.5 pA | 16.6 pA | -22.3 pA |
| ss_1v62_125c | 0.35 | 13.2 pA | 0.469 pA | -7.92 pA | -11.6 pA | 13.6 pA | -26.8 pA |
| ss_1v62_125c | 0.5 | 13.2 pA | 0.135 pA | -8.94 pA | -11.7 pA | 13.3 pA | -28 pA |
| ss_1v62_125c | 1.0 | 13.2 pA | 0.0299 pA | -3.55 pA | -11.6 pA | 13.2 pA | -22.4 pA |

`vth_ff.sp` gives the same currents at ff_1v98_125c. It also shows why the PMOS collapses with length: its model threshold is 0.27 V at L = 0.15 um, 0.43 V at 0.18 um, 0.65 V at 0.25 um and 0.78 V at 1.0 um.

### Charge lost through the N 1 um + P 2 um gate against L (same decks)

| corner | L (um) | worst 10 us | 80 us at full swing | 80 us, binary walk | LSB, worst 10 us | LSB, 80 us full swing | LSB, walk | LSB, walk, 10 % top parasitic |
|---|---|---|---|---|---|---|---|---|
| ff_1v98_125c | 0.15 | 580 fC | 4.64e+03 fC | 580 fC | 8.51 | 68.1 | 8.5 | 1.74 |
| ff_1v98_125c | 0.18 | 26.5 fC | 212 fC | 26.1 fC | 0.389 | 3.11 | 0.383 | 0.0336 |
| ff_1v98_125c | 0.25 | 0.327 fC | 2.62 fC | 0.697 fC | 0.0048 | 0.0384 | 0.0102 | 0.00702 |
| ff_1v98_125c | 0.35 | 0.428 fC | 3.43 fC | 0.825 fC | 0.00628 | 0.0503 | 0.0121 | 0.00723 |
| ff_1v98_125c | 0.5 | 0.463 fC | 3.71 fC | 0.86 fC | 0.00679 | 0.0543 | 0.0126 | 0.00746 |
| ff_1v98_125c | 1.0 | 0.291 fC | 2.33 fC | 0.688 fC | 0.00427 | 0.0342 | 0.0101 | 0.00703 |
| tt_1v80_27c | 0.15 | 0.372 fC | 2.98 fC | 0.372 fC | 0.006 | 0.048 | 0.006 | 0.000325 |
| tt_1v80_27c | 0.18 | 0.00741 fC | 0.0593 fC | 0.00761 fC | 0.000119 | 0.000956 | 0.000123 | 6.98e-05 |
| tt_1v80_27c | 0.25 | 0.000265 fC | 0.00212 fC | 0.000299 fC | 4.28e-06 | 3.42e-05 | 4.82e-06 | 9.99e-07 |
| tt_1v80_27c | 0.35 | 0.0027 fC | 0.0216 fC | 0.00274 fC | 4.36e-05 | 0.000349 | 4.41e-05 | 1.4e-05 |
| tt_1v80_27c | 0.5 | 0.00837 fC | 0.067 fC | 0.00857 fC | 0.000135 | 0.00108 | 0.000138 | 7.07e-05 |
| tt_1v80_27c | 1.0 | 0.00127 fC | 0.0102 fC | 0.00132 fC | 2.05e-05 | 0.000164 | 2.13e-05 | 9.51e-06 |
| ss_1v62_125c | 0.15 | 20 fC | 160 fC | 19.6 fC | 0.358 | 2.87 | 0.351 | 0.0476 |
| ss_1v62_125c | 0.18 | 1.28 fC | 10.3 fC | 0.888 fC | 0.023 | 0.184 | 0.0159 | 0.0086 |
| ss_1v62_125c | 0.25 | 0.223 fC | 1.79 fC | 0.62 fC | 0.004 | 0.032 | 0.0111 | 0.00864 |
| ss_1v62_125c | 0.35 | 0.268 fC | 2.14 fC | 0.664 fC | 0.0048 | 0.0384 | 0.0119 | 0.00876 |
| ss_1v62_125c | 0.5 | 0.28 fC | 2.24 fC | 0.676 fC | 0.00501 | 0.0401 | 0.0121 | 0.00882 |
| ss_1v62_125c | 1.0 | 0.224 fC | 1.79 fC | 0.621 fC | 0.00402 | 0.0321 | 0.0111 | 0.00865 |

### Candidate gates (cand_ff_1v98_125c.sp, cand_tt_1v80_27c.sp, cand_ss_1v62_125c.sp)

| corner | gate | I, top = VDD | I, top = 0 | 80 us at full swing | LSB, 80 us full swing | LSB, walk | LSB, walk, 10 % top parasitic | LSB, 80 us at cap_low |
|---|---|---|---|---|---|---|---|---|
| ff_1v98_125c | N 1/0.15 + P 2/0.15 | 5.8e+04 pA | -110 pA | 4.64e+03 fC | 68.1 | 8.5 | 1.74 | 80.1 |
| ff_1v98_125c | N 1/0.25 + P 2/0.25 | 32.7 pA | -30 pA | 2.62 fC | 0.0384 | 0.0102 | 0.00702 | 0.0452 |
| ff_1v98_125c | N 2/0.5 + P 2/0.5 | 24 pA | -61.8 pA | 4.95 fC | 0.0725 | 0.00854 | 0.00614 | 0.0853 |
| ff_1v98_125c | N 4/0.35 + P 2/0.35 | 46.2 pA | -114 pA | 9.1 fC | 0.133 | 0.0335 | 0.0309 | 0.157 |
| ff_1v98_125c | N 4/0.5 + P 2/0.5 | 45.1 pA | -99.3 pA | 7.94 fC | 0.116 | 0.0333 | 0.0309 | 0.137 |
| ff_1v98_125c | N 4/1.0 + P 2/1.0 | 44.9 pA | -72.8 pA | 5.83 fC | 0.0854 | 0.0333 | 0.0309 | 0.101 |
| ff_1v98_125c | N 4/0.5 | 44.8 pA | -78.1 pA | 6.25 fC | 0.0916 | 0.0526 | 0.0526 | 0.108 |
| tt_1v80_27c | N 1/0.15 + P 2/0.15 | 37.2 pA | -1.36 pA | 2.98 fC | 0.048 | 0.006 | 0.000323 | 0.0565 |
| tt_1v80_27c | N 1/0.25 + P 2/0.25 | 0.00486 pA | -0.0265 pA | 0.00212 fC | 3.42e-05 | 4.82e-06 | 9.98e-07 | 4.03e-05 |
| tt_1v80_27c | N 2/0.5 + P 2/0.5 | 0.00398 pA | -0.886 pA | 0.0709 fC | 0.00114 | 0.000145 | 6.98e-05 | 0.00135 |
| tt_1v80_27c | N 4/0.35 + P 2/0.35 | 0.006 pA | -0.524 pA | 0.0419 fC | 0.000677 | 8.19e-05 | 1.24e-05 | 0.000796 |
| tt_1v80_27c | N 4/0.5 + P 2/0.5 | 0.00591 pA | -1.03 pA | 0.082 fC | 0.00132 | 0.000165 | 6.85e-05 | 0.00156 |
| tt_1v80_27c | N 4/1.0 + P 2/1.0 | 0.00591 pA | -0.326 pA | 0.0261 fC | 0.00042 | 5e-05 | 7.37e-06 | 0.000495 |
| tt_1v80_27c | N 4/0.5 | 0.00591 pA | -0.291 pA | 0.0233 fC | 0.000375 | 4.14e-05 | 6.73e-06 | 0.000441 |
| ss_1v62_125c | N 1/0.15 + P 2/0.15 | 2e+03 pA | -22.4 pA | 160 fC | 2.87 | 0.351 | 0.0473 | 3.37 |
| ss_1v62_125c | N 1/0.25 + P 2/0.25 | 16.6 pA | -22.3 pA | 1.79 fC | 0.032 | 0.0111 | 0.00864 | 0.0377 |
| ss_1v62_125c | N 2/0.5 + P 2/0.5 | 23.8 pA | -36.1 pA | 2.88 fC | 0.0517 | 0.0104 | 0.00772 | 0.0608 |
| ss_1v62_125c | N 4/0.35 + P 2/0.35 | 45.3 pA | -60 pA | 4.8 fC | 0.086 | 0.0407 | 0.038 | 0.101 |
| ss_1v62_125c | N 4/0.5 + P 2/0.5 | 44.9 pA | -54 pA | 4.32 fC | 0.0775 | 0.0407 | 0.038 | 0.0912 |
| ss_1v62_125c | N 4/1.0 + P 2/1.0 | 44.9 pA | -44.6 pA | 3.59 fC | 0.0643 | 0.0407 | 0.038 | 0.0757 |
| ss_1v62_125c | N 4/0.5 | 44.8 pA | -35 pA | 3.59 fC | 0.0643 | 0.0643 | 0.0643 | 0.0757 |

### On-resistance at VCM (cand_ss_1v62_m40c.sp and the other cand decks; single devices in ron_*.sp)

Top capacitance is taken as 1.1 × 8.82 pF. The last column is the number of time constants in the 20 us of tracking.

| gate | ss_1v62_m40c | ss_1v62_125c | tt_1v80_27c | ff_1v98_125c | time constant at ss_1v62_m40c | time constants in 20 us |
|---|---|---|---|---|---|---|
| N 1/0.15 + P 2/0.15 | 362 kohm | 15.4 kohm | 10 kohm | 2.26 kohm | 3.51 us | 5.7 |
| N 1/0.25 + P 2/0.25 | 434 kohm | 38.8 kohm | 22.5 kohm | 5.49 kohm | 4.21 us | 4.8 |
| N 2/0.5 + P 2/0.5 | 78.1 kohm | 22.6 kohm | 10.9 kohm | 5.72 kohm | 0.76 us | 26.4 |
| N 4/0.35 + P 2/0.35 | 35.8 kohm | 8.66 kohm | 4.16 kohm | 2.07 kohm | 0.35 us | 57.6 |
| N 4/0.5 + P 2/0.5 | 31 kohm | 10.1 kohm | 4.9 kohm | 2.84 kohm | 0.30 us | 66.4 |
| N 4/1.0 + P 2/1.0 | 34.3 kohm | 15.6 kohm | 7.86 kohm | 5.25 kohm | 0.33 us | 60.1 |
| N 4/0.5 | 31 kohm | 10.2 kohm | 4.9 kohm | 2.93 kohm | 0.30 us | 66.4 |

At ss_1v62_m40c, VCM is 0.81 V:

- The PMOS has only 0.81 V of VSG, which is below its threshold. Alone at W = 1 um it measures 8.4 MΩ at L = 0.15 um and more than 0.5 GΩ from L = 0.35 um up (ron_ss_1v62_m40c.sp).
- The NMOS has 0.81 V of VGS against 0.81 V of back bias. It measures 185 to 485 kΩ per um of width.
- So the NMOS width sets the conductance, and adding length to the 1/2 gate makes it worse.

**Hand check of tracking.** Settling a full-scale kick to half an LSB needs ln(512) = 6.2 time constants. The starting-point gate gives only 5.7 time constants in 20 us, and that is before the VIN gates' resistance is added in series.

### Verdict, case 1

The case holds, and the error is larger than the review states.

- **Current:** the off PMOS at L = 0.15 um leaks 34.5 nA/um at ff_1v98_125c, not 135 nA/um.
- **The review's arithmetic:** it drops a factor of ten, since 135 nA × 10 us is 1.35 pC, not 0.135 pC.
- **Starting-point gate:**
  - 58 nA at ff_1v98_125c.
  - 580 fC lost in the MSB period, which is 8.5 LSB. This is 1.7 LSB if the 10 % parasitic holds `top` at 1.89 V.
  - 0.35 LSB at ss_1v62_125c and 0.006 LSB at tt_1v80_27c.
- **Who is affected:** it pulls `top` toward VCM only while `top` sits near VDD, so inputs within a few LSB of zero read high.
- **The NMOS:** not a concern, at 110 pA or less.
- **What fixes it:** making the PMOS length 0.25 um or more brings every gate under 0.25 LSB at every corner, even on the 80 us full-swing bound with cap_low (worst case 0.16 LSB, for N 4/0.35 + P 2/0.35). From there, drain junctions of about 13 pA per um at 125 C set the floor.
  - L = 0.18 um is not enough: 0.38 LSB on the walk and 3.1 LSB on the bound.
- **Second problem with the starting point:** it fails on conductance at ss_1v62_m40c (362 kΩ).

**Proposed size:** N 4/0.5 + P 2/0.5.

- 31 kΩ (0.30 us) at ss_1v62_m40c.
- At ff_1v98_125c, 0.12 LSB on the bound and 0.03 LSB on the walk.
- If the summed VIN gates have more than about 32 uS at ss_1v62_m40c, widen the NMOS. The bound grows by about 0.09 LSB per 4 um, so about 8 um still fits under 0.25 LSB with the nominal cap (0.25 LSB exactly with cap_low).
- The P 2/0.5 adds neither conductance nor leakage. Keep it only for charge-injection balance.

## Case 2: old word still applied when SAMPLE falls

**Hand calculation.** After SAMPLE_TOP falls, `top` holds Q = Ca(VCM - VIN) + Cp·VCM. When the bottom plates move to a word whose mean level is Vw, `top` becomes VCM + α(Vw - VIN), with α = 1/1.1 for a 10 % parasitic. At ss_1v62_m40c (VCM = 0.81 V):

| case | old word, VIN | `top`, no parasitic | `top`, 10 % parasitic | past the rail |
|---|---|---|---|---|
| a | all ones, 0 | 2.43 V | 2.283 V | 0.66 V above VDD |
| b | all zeros, VREF | -0.81 V | -0.663 V | 0.66 V below ground |
| rule | MAIN low and SUB high, either input | 1.62 V / 0 V | 1.546 V / 0.074 V | inside the rails |

**What conducts once `top` passes the rail.**

- **a:** the PMOS (gate at VDD) now has `top` as its source, so VSG = +0.66 V, and its p+ drain is forward biased into the n-well.
- **b:** the NMOS (gate at 0) now has `top` as its source, so VGS = +0.66 V, and its n+ drain is forward biased into the substrate.
- **Body effect:** in both cases the forward body bias lowers the threshold further.

**Simulation setup (case2_ss_1v62_m40c.sp, case2_tt_1v80_27c.sp, case2_ss_1v62_125c.sp, case2_ff_1v98_125c.sp).**

- Ideal capacitors of 128 units each for MAIN and SUB (34.445 fF per unit), plus 10 % of the array from `top` to ground.
- Ideal bottom-plate drives and a kit reset gate.
- SAMPLE_TOP falls at 2 us and SAMPLE at 3 us. In the "late" copy the old word stays until the MSB test word is loaded at 13 us, which is a full register period.
- The "early" copy loads the MSB test word while SAMPLE is high. The error is the difference in `top` between the two copies after 13 us.
- Charges are late minus early, which removes the displacement current into the device capacitances. The junction column integrates BSIM4 `ibd` of both devices.

| corner | gate | case | top held | top after old word | hand, 10 % parasitic | top at +1 us | top at +10 us | charge through gate, 100 ns / 1 us / 10 us | of which junctions, 10 us | top error after MSB word | error (LSB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_1v62_m40c | N 1/0.15 + P 2/0.15 | a | 0.8100 V | 2.279 V | 2.283 V | 2.183 V | 2.102 V | 298 / 962 / 1.75e+03 fC | 0.19 fC | -180.0 mV | -31.30 |
| ss_1v62_m40c | N 1/0.15 + P 2/0.15 | b | 0.8100 V | -0.650 V | -0.663 V | -0.519 V | -0.457 V | 650 / 1.39e+03 / 1.99e+03 fC | 0.165 fC | 205.6 mV | 35.74 |
| ss_1v62_m40c | N 4/0.5 + P 2/0.5 | a | 0.8098 V | 2.282 V | 2.283 V | 2.281 V | 2.270 V | 4.27 / 16 / 114 fC | 8.58 fC | -11.4 mV | -1.99 |
| ss_1v62_m40c | N 4/0.5 + P 2/0.5 | b | 0.8098 V | -0.635 V | -0.663 V | -0.474 V | -0.408 V | 1.05e+03 / 1.81e+03 / 2.46e+03 fC | 0.179 fC | 254.3 mV | 44.22 |
| tt_1v80_27c | N 1/0.15 + P 2/0.15 | a | 0.9000 V | 2.497 V | 2.536 V | 2.197 V | 2.086 V | 1.87e+03 / 3.28e+03 / 4.36e+03 fC | 14.8 fC | -450.1 mV | -70.43 |
| tt_1v80_27c | N 1/0.15 + P 2/0.15 | b | 0.9000 V | -0.696 V | -0.736 V | -0.461 V | -0.378 V | 1.59e+03 / 2.65e+03 / 3.46e+03 fC | 43.6 fC | 358.2 mV | 56.05 |
| tt_1v80_27c | N 4/0.5 + P 2/0.5 | a | 0.8997 V | 2.533 V | 2.536 V | 2.450 V | 2.365 V | 219 / 832 / 1.65e+03 fC | 728 fC | -170.2 mV | -26.64 |
| tt_1v80_27c | N 4/0.5 + P 2/0.5 | b | 0.8997 V | -0.670 V | -0.736 V | -0.422 V | -0.339 V | 2e+03 / 3.01e+03 / 3.81e+03 fC | 76.6 fC | 396.9 mV | 62.12 |
| ss_1v62_125c | N 1/0.15 + P 2/0.15 | a | 0.8100 V | 2.238 V | 2.283 V | 1.924 V | 1.785 V | 1.85e+03 / 3.46e+03 / 4.81e+03 fC | 387 fC | -497.2 mV | -86.44 |
| ss_1v62_125c | N 1/0.15 + P 2/0.15 | b | 0.8100 V | -0.624 V | -0.663 V | -0.416 V | -0.317 V | 1.31e+03 / 2.37e+03 / 3.33e+03 fC | 1.38e+03 fC | 345.4 mV | 60.05 |
| ss_1v62_125c | N 4/0.5 + P 2/0.5 | a | 0.8097 V | 2.262 V | 2.283 V | 2.086 V | 1.979 V | 891 / 1.89e+03 / 2.93e+03 fC | 2.63e+03 fC | -302.6 mV | -52.63 |
| ss_1v62_125c | N 4/0.5 + P 2/0.5 | b | 0.8097 V | -0.587 V | -0.663 V | -0.361 V | -0.257 V | 1.77e+03 / 2.85e+03 / 3.85e+03 fC | 1.7e+03 fC | 404.9 mV | 70.42 |
| ff_1v98_125c | N 1/0.15 + P 2/0.15 | a | 0.9900 V | 2.635 V | 2.790 V | 2.127 V | 1.981 V | 4.23e+03 / 6.29e+03 / 7.61e+03 fC | 774 fC | -788.3 mV | -112.14 |
| ff_1v98_125c | N 1/0.15 + P 2/0.15 | b | 0.9900 V | -0.661 V | -0.810 V | -0.380 V | -0.265 V | 2.71e+03 / 3.99e+03 / 5.11e+03 fC | 1.93e+03 fC | 544.3 mV | 77.43 |
| ff_1v98_125c | N 4/0.5 + P 2/0.5 | a | 0.9896 V | 2.677 V | 2.790 V | 2.442 V | 2.334 V | 2.17e+03 / 3.26e+03 / 4.3e+03 fC | 3.67e+03 fC | -454.9 mV | -64.71 |
| ff_1v98_125c | N 4/0.5 + P 2/0.5 | b | 0.9896 V | -0.590 V | -0.810 V | -0.341 V | -0.236 V | 3.06e+03 / 4.19e+03 / 5.21e+03 fC | 2.32e+03 fC | 573.8 mV | 81.64 |

### Verdict, case 2

The case holds.

- **Where `top` goes:** 2.43 V and -0.81 V with no parasitic, or 2.28 V and -0.66 V with the 10 % parasitic (deck: 2.279 V and -0.650 V, 10 ns after the switch).
- **Mechanism:** at ss_1v62_m40c it is not a diode drop. The junctions carry under 10 fC; the charge flows through the channels of the "off" devices, whose gate-source voltage turns forward once `top` is beyond the rail. At 125 C the junctions add up to 3.7 pC.
- **Size of the error:** 2 to 112 LSB across the corners, once the MSB test word is finally applied.
  - At ss_1v62_m40c: 31 LSB (a) and 36 LSB (b) with the starting-point gate, and 2 and 44 LSB with N 4/0.5 + P 2/0.5.
  - Even the first 100 ns costs 4 fC to 4.2 pC.
- **Sizing cannot cure it:** the wider NMOS makes case b worse.
- **Side effect:** the forward-biased n+ drain in case b also injects electrons into the substrate.

**The rule that prevents it.** Set MAIN all low and SUB all high while SAMPLE is high, settled before SAMPLE falls, so the bottom plates go from VIN straight to the MSB test word. In the "early" copies at ss_1v62_m40c, `top` then lands at 1.546 V or 0.074 V and does not move from 10 ns to 10 us.

Make that register load a clocked step of the tracking phase, not part of the SAMPLE falling edge. If it shares the edge, it races the bottom-plate switches.

## Case 3

Skipped, as asked.

## Limits of these runs

- Capacitors and bottom-plate drives in case 2 are ideal.
- The comparator input and routing on `top` are not modelled.
- Junction areas are assumed rather than taken from layout.
- Mismatch and Monte Carlo were not run.
