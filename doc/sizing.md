# Sizing of the unit capacitor and the switching energy

## 1 Unit capacitor

The unit is the smallest square MiM capacitor that meets four targets at once:
sampled kT/C noise of the whole array under 0.05 LSB rms at ss_1v62_125c, the
99.7th percentile of |DNL| under 0.15 LSB and of |INL| under 0.2 LSB with the
mismatch of the combined library that sign-off simulates, and at least 95 % of
samples inside the specification's 0.5 LSB and 0.75 LSB with the device model in
`libs.ref`. `sizing/unit_cap.py` reads the capacitance per area, the width gain and
both mismatch coefficients from the kit's model files, and the smallest side from
capm.1 in Magic's rules. For each side it runs 500 samples (seed 20261224) of the
behavioural split-switching loop in `sizing/sar_model.py` over all 256 codes, with
every unit of the array drawn independently.

The table below is the output of `python3 sizing/unit_cap.py` (`make sizing` writes
the choice to `design/params.tcl` and `design/params.spice`). Sigma is the relative
deviation of one unit, and the noise column is at cap high.

| side (um) | unit, tt (fF) | sigma, combined | sigma, libs.ref | kT/C (LSB) | 99.7 % DNL | 99.7 % INL | yield, libs.ref | 99.7 % DNL, libs.ref | 99.7 % INL, libs.ref | meets |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.00 | 2.64 | 0.409 % | 2.872 % | 0.0125 | 0.147 | 0.121 | 0.720 | 1.031 | 0.852 | no |
| 1.50 | 5.45 | 0.285 % | 1.898 % | 0.0089 | 0.102 | 0.084 | 0.940 | 0.682 | 0.563 | no |
| 2.00 | 9.25 | 0.219 % | 1.418 % | 0.0069 | 0.079 | 0.065 | 0.990 | 0.510 | 0.420 | yes |
| 2.50 | 14.04 | 0.177 % | 1.131 % | 0.0056 | 0.064 | 0.053 | 0.998 | 0.407 | 0.336 | yes |
| 3.00 | 19.85 | 0.149 % | 0.941 % | 0.0048 | 0.054 | 0.044 | 1.000 | 0.338 | 0.279 | yes |
| 3.50 | 26.65 | 0.129 % | 0.806 % | 0.0041 | 0.046 | 0.038 | 1.000 | 0.290 | 0.239 | yes |
| 4.00 | 34.45 | 0.113 % | 0.704 % | 0.0037 | 0.041 | 0.034 | 1.000 | 0.253 | 0.209 | yes |
| 4.50 | 43.25 | 0.101 % | 0.626 % | 0.0033 | 0.036 | 0.030 | 1.000 | 0.225 | 0.186 | yes |
| 5.00 | 53.05 | 0.091 % | 0.563 % | 0.0030 | 0.033 | 0.027 | 1.000 | 0.202 | 0.167 | yes |
| 5.50 | 63.85 | 0.083 % | 0.511 % | 0.0027 | 0.030 | 0.025 | 1.000 | 0.184 | 0.152 | yes |
| 6.00 | 75.65 | 0.076 % | 0.469 % | 0.0025 | 0.028 | 0.023 | 1.000 | 0.169 | 0.139 | yes |

The 2 um unit is chosen: 9.25 fF at tt, 11.24 fF with cap high and 7.52 fF with cap
low, 21.9 um2 per leaf cell against 44.6 um2 for the 4 um unit (signoff's
`cap_unit.area_um2`). The 1.5 um unit fails only the `libs.ref` yield (94.0 %).

## 2 The array with the 2 um unit

`cap_unit` and `cap_dummy` are redrawn at 2 um with the same 1.34 um necks and the
same tab. A 4.68 um cell leaves only two track slots clear of its necks, against the
six that a row of the split array needs, so the tiler now runs each row's
bottom-plate tracks in metal2 under the grounded metal3 shield of the channel below
the row, and every jog drops from the tab beside the lower-left corner, clear of
every neck. The channel is as high as its tracks need (2.80 um for six), and the
column gap stays 1.20 um.

The figures below come from signoff's drc run (`signoff run signoff/sar_core.toml
--only drc,lvs,pex`), from `signoff extract signoff/sar_core.toml cdac` followed by
`python3 sizing/bitcap.py build/extracted/cdac.spice`, and from
`python3 sizing/array_check.py build/extracted/cdac.spice` (cap high, 500 samples,
seed 20261224). The 4 um column is the array as it stood after the stub necks were
cleared (commit 7d98a80, `doc/cdac_study/results.md`).

| figure | 4 um unit | 2 um unit |
|---|---|---|
| `cdac.area_um2` | 25,732 | 19,043 |
| `cdac.wiring_fF` | 2,910.3 | 2,383.3 |
| wiring to `top` per unit, least to greatest | 1.770 to 2.030 fF | 0.620 to 0.675 fF |
| capacitance to `top` per unit, against the mean | -0.09 % to +0.63 % | -0.07 % to +0.48 % |
| `top` to VSS and substrate | 392 fF | 447 fF |
| attenuation Ca/(Ca + Cp), tt | 0.959 | 0.850 |
| attenuation Ca/(Ca + Cp), cap high | 0.965 | 0.872 |
| DNL and INL from the extracted weights alone | 0.096, 0.083 LSB | 0.045, 0.040 LSB |
| worst of 500 samples, combined model: DNL, INL | 0.133, 0.105 LSB | 0.127, 0.097 LSB |
| 99.7th percentile, combined model: DNL, INL | 0.132, 0.103 LSB | 0.119, 0.096 LSB |
| yield inside 0.5 and 0.75 LSB, `libs.ref` model | 1.000 | 0.990 |

The unit stands: its worst sample is within the 0.25 LSB and 0.35 LSB that the
extracted array must meet at ss_1v62_m40c with the combined model. Tracks under the
shield also make the coupling of each unit to `top` nearly the same for every bit,
so the systematic DNL from the wiring halves although the unit is a quarter of the
size. The top-plate parasitic is now 15 % of the array, which the noise row takes in
through the attenuation.

The switch study was run again on the 2 um load (`doc/switch_study/sizes.md`).
Tracking, settling and leakage keep their targets with the switches unchanged.
The droop of `top` through the off reset rises to 0.162 LSB at ff_1v98_125c, over
its design target of 0.1 LSB and inside the row's 0.25 LSB, and the study found
that a full-scale input step takes `top` more than 0.3 V past a rail with either
unit.

## 3 Switching energy

`sizing/energy.py` computes the reference energy of each transition from the
charge equations of the thesis on low-power SAR switching (Chapter 2.2): each
capacitor tied to VREF after a transition takes its capacitance times the change of
the voltage across it, and the top plate moves by the change of the bottom plates'
weighted mean, divided down by the top parasitic. A bottom-plate parasitic per unit
is charged from VREF when its plate rises. Split switching follows Chapter 2.3. The
2-bit values are those of the thesis: C0 VREF^2 for the MSB test, 1/4 C0 VREF^2 for
an up transition, 5/4 C0 VREF^2 for a conventional down transition and 1/4 C0
VREF^2 for a split down transition. A nodal solve of the capacitance matrix agrees
with the model over every code at 4 bits in both modes (`tests/test_energy.py`).

Averaged over all 256 codes of 8 bits without parasitics, conventional switching
takes 169.67 C0 VREF^2 and split switching 106.17 C0 VREF^2, a saving of 37.4 %, as
the thesis states (up to 37 %, Chapter 2.3). With the 2 um unit at tt (9.25 fF,
1.8 V) that is 5.08 pJ against 3.18 pJ per conversion. With the extracted
parasitics of the 2 um array (9.84 fF between the plates, 447 fF from `top` and
0.68 fF per unit from each bottom plate, the last two from the extracted leaf and
array) the saving falls to 33.9 % (`python3 sizing/energy.py --bits 8 --unit-f
9.836e-15 --vref 1.8 --top-parasitic-f 447e-15 --bottom-parasitic-f 0.68e-15`), so
the stretch row `energy_saving` at 37 % is not expected to be met.

The bench `energy2b` builds 2-bit arrays of the extracted `cap_unit` with ideal
switches and integrates the current from VREF over each transition. It measures the
unit and its two parasitics from three single-unit charges and divides each
transition's energy by the model's value for the same capacitances. At tt_1v80_27c
(`signoff sim signoff/sar_core.toml energy2b --corner tt_1v80_27c`) the ratios are
1.0006 (MSB test), 0.9995 (up), 1.0013 (conventional down) and 1.0006 (split down).

## 4 Comparator input pair

The input pair is the smallest that keeps the comparator's input-referred noise under
0.6 mV rms and its offset (|mean| + 3 sigma) under 12 mV at ss_1v62_m40c, with margin
to the specification's 0.25 LSB and 20 mV for the wiring and the latch.
`sizing/comparator.py` replaces the pair of the comparator schematic by each candidate
(fingers of 2 um per side, L of 0.5 um or 1.0 um) and runs one ngspice deck per
candidate and corner. The transient gives the integration time, from `clk_i` crossing
VDD/2 until the cross-coupled NMOS reach their threshold, and the bias at its middle.
The deck then holds `x`, `y`, `left`, `right` and `tail` at those voltages and runs
`.noise` with the differential drain current as output. The noise is
sqrt(S / (2 t_int)) with S the input-referred density at 100 MHz. The offset sigma
comes from the threshold mismatch that the kit's combined models apply to
`sky130_fd_pr__nfet_01v8` (3.356 mV um with its geometry factor, read from
`models_global.spice` and `models_fet.spice`). Those models carry no current-factor
mismatch for this device, and the script reads that from the file too.

The table below is the output of `python3 sizing/comparator.py` at ss_1v62_m40c
(`make sizing` writes the choice). The offset columns hold at every corner, because
the threshold mismatch does not depend on it.

| fingers a side | W a side (um) | L (um) | t_int (ns) | gm a side (uS) | noise (mV rms) | sigma (mV) | mean + 3 sigma (mV) | meets |
|---|---|---|---|---|---|---|---|---|
| 2 | 4 | 0.5 | 0.662 | 217 | 0.445 | 4.312 | 12.94 | no |
| 4 | 8 | 0.5 | 0.638 | 366 | 0.340 | 3.049 | 9.15 | yes |
| 2 | 4 | 1.0 | 0.767 | 171 | 0.464 | 2.799 | 8.40 | yes |
| 6 | 12 | 0.5 | 0.662 | 488 | 0.284 | 2.490 | 7.47 | yes |
| 8 | 16 | 0.5 | 0.696 | 595 | 0.247 | 2.156 | 6.47 | yes |
| 4 | 8 | 1.0 | 0.736 | 302 | 0.352 | 1.979 | 5.94 | yes |

Four fingers of 2 um by 0.5 um a side and two of 2 um by 1.0 um tie at 4 um2 of gate.
The tie goes to the drawn length, so the nfet_pair cell serves unchanged and the pair
grows from two fingers a side to four (`ABBABAAB`). The other pair would also miss the
noise target at tt_1v80_27c (0.690 mV), where the integration is shorter. A Monte
Carlo of the chosen pair with its bias frozen at ss_1v62_m40c (100 samples, seeds
20261224 to 20261323) gives 2.748 mV sigma, with the prediction of 3.049 mV inside
its 95 % interval of 2.41 mV to 3.19 mV.

The noise rises at the fast corners, because the integration is shorter. The
script's table at the other corners gives 0.508 mV at tt_1v80_27c and 0.704 mV at
ff_1v98_125c for the chosen pair. The ff figure misses the 0.6 mV design target and
stays far inside the specification's limit, which is 1.6 mV at ff_1v98_125c with the
array's attenuation. On the extracted comparator the `noise` bench measures less at
every corner (`doc/comparator_study/results.md`), because the wiring of `clk_i`
slows the clock edge and lengthens the integration.
