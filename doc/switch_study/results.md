# Switch study: figures

Written by `doc/switch_study/study.py` from the runs in `doc/switch_study/run/`; do not edit. Each table names its deck. The MiM unit is the drawn one at each corner's cap setting: 9.25 fF at tt_1v80_27c, 11.24 fF at ss_1v62_m40c, 11.24 fF at ss_1v62_125c, 7.52 fF at ff_1v98_125c.

## 1 Transmission-gate resistance against VIN (ron_CORNER.sp)

The VIN gate of one `bp_switch` is on (sample high), and `bot` is held 1 mV above VIN.

| corner | peak | VIN at the peak | worst in 0.80 to 0.95 V | at 0.10 V | at 1.50 V |
|---|---|---|---|---|---|
| ss_1v62_m40c | 699 kohm | 0.95 V | 699 kohm at 0.95 V | 42.3 ohm | 381 ohm |
| tt_1v80_27c | 4.81 kohm | 1.07 V | 904 ohm at 0.95 V | 40.8 ohm | 367 ohm |

## 2 Tracking error after a step from a rail (track_CORNER.sp)

All sixteen switches with their groups at the corner's MiM unit, the reset and 450 fF from `top` to VSS. Each case starts with every bottom plate at the rail and `top` at VCM, and is read after 19 us. The 64-unit column is `main6` less VIN; the sampled column is the charge on the top plate against the ideal one, as an input-referred error. The last column is how far `top` went beyond VDD or below VSS during the step.

| corner | VIN | from | 64-unit group (LSB) | sampled (LSB) | top beyond a rail |
|---|---|---|---|---|---|
| ss_1v62_m40c | 0.80 V | 0.00 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c | 0.80 V | 1.62 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c | 0.85 V | 0.00 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c | 0.85 V | 1.62 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c | 0.90 V | 0.00 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c | 0.90 V | 1.62 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c | 0.95 V | 0.00 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c | 0.95 V | 1.62 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c | 0.96 V | 0.00 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c | 0.96 V | 1.62 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c | 0.98 V | 0.00 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c | 0.98 V | 1.62 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c | 1.00 V | 0.00 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c | 1.00 V | 1.62 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c | 1.02 V | 0.00 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c | 1.02 V | 1.62 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c | 1.62 V | 0.00 V | +0.0000 | +0.0000 | 562 mV |
| ss_1v62_m40c | 0.00 V | 1.62 V | +0.0000 | +0.0000 | 507 mV |
| tt_1v80_27c | 0.80 V | 0.00 V | +0.0000 | +0.0000 | 0 mV |
| tt_1v80_27c | 0.80 V | 1.80 V | +0.0000 | +0.0000 | 0 mV |
| tt_1v80_27c | 0.85 V | 0.00 V | +0.0000 | -0.0000 | 0 mV |
| tt_1v80_27c | 0.85 V | 1.80 V | +0.0000 | -0.0000 | 0 mV |
| tt_1v80_27c | 0.90 V | 0.00 V | +0.0000 | -0.0000 | 0 mV |
| tt_1v80_27c | 0.90 V | 1.80 V | +0.0000 | -0.0000 | 0 mV |
| tt_1v80_27c | 0.95 V | 0.00 V | +0.0000 | -0.0000 | 0 mV |
| tt_1v80_27c | 0.95 V | 1.80 V | +0.0000 | -0.0000 | 0 mV |
| tt_1v80_27c | 0.96 V | 0.00 V | +0.0000 | -0.0000 | 0 mV |
| tt_1v80_27c | 0.96 V | 1.80 V | +0.0000 | -0.0000 | 0 mV |
| tt_1v80_27c | 0.98 V | 0.00 V | +0.0000 | -0.0000 | 0 mV |
| tt_1v80_27c | 0.98 V | 1.80 V | +0.0000 | -0.0000 | 0 mV |
| tt_1v80_27c | 1.00 V | 0.00 V | +0.0000 | -0.0000 | 0 mV |
| tt_1v80_27c | 1.00 V | 1.80 V | +0.0000 | -0.0000 | 0 mV |
| tt_1v80_27c | 1.02 V | 0.00 V | +0.0000 | +0.0000 | 0 mV |
| tt_1v80_27c | 1.02 V | 1.80 V | +0.0000 | +0.0000 | 0 mV |
| tt_1v80_27c | 1.80 V | 0.00 V | +0.0000 | +0.0000 | 577 mV |
| tt_1v80_27c | 0.00 V | 1.80 V | +0.0000 | +0.0000 | 514 mV |
| ss_1v98_m40c | 0.80 V | 0.00 V | +0.0000 | +0.0000 | 0 mV |
| ss_1v98_m40c | 0.80 V | 1.98 V | +0.0000 | +0.0000 | 0 mV |
| ss_1v98_m40c | 0.85 V | 0.00 V | +0.0000 | +0.0000 | 0 mV |
| ss_1v98_m40c | 0.85 V | 1.98 V | +0.0000 | +0.0000 | 0 mV |
| ss_1v98_m40c | 0.90 V | 0.00 V | +0.0000 | +0.0000 | 0 mV |
| ss_1v98_m40c | 0.90 V | 1.98 V | +0.0000 | +0.0000 | 0 mV |
| ss_1v98_m40c | 0.95 V | 0.00 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v98_m40c | 0.95 V | 1.98 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v98_m40c | 0.96 V | 0.00 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v98_m40c | 0.96 V | 1.98 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v98_m40c | 0.98 V | 0.00 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v98_m40c | 0.98 V | 1.98 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v98_m40c | 1.00 V | 0.00 V | +0.0000 | +0.0000 | 0 mV |
| ss_1v98_m40c | 1.00 V | 1.98 V | +0.0000 | +0.0000 | 0 mV |
| ss_1v98_m40c | 1.02 V | 0.00 V | +0.0000 | +0.0000 | 0 mV |
| ss_1v98_m40c | 1.02 V | 1.98 V | +0.0000 | +0.0000 | 0 mV |
| ss_1v98_m40c | 1.98 V | 0.00 V | +0.0000 | +0.0000 | 661 mV |
| ss_1v98_m40c | 0.00 V | 1.98 V | +0.0000 | +0.0000 | 597 mV |
| ss_1v62_m40c_caplow | 0.80 V | 0.00 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c_caplow | 0.80 V | 1.62 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c_caplow | 0.85 V | 0.00 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c_caplow | 0.85 V | 1.62 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c_caplow | 0.90 V | 0.00 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c_caplow | 0.90 V | 1.62 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c_caplow | 0.95 V | 0.00 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c_caplow | 0.95 V | 1.62 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c_caplow | 0.96 V | 0.00 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c_caplow | 0.96 V | 1.62 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c_caplow | 0.98 V | 0.00 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c_caplow | 0.98 V | 1.62 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c_caplow | 1.00 V | 0.00 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c_caplow | 1.00 V | 1.62 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c_caplow | 1.02 V | 0.00 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c_caplow | 1.02 V | 1.62 V | +0.0000 | -0.0000 | 0 mV |
| ss_1v62_m40c_caplow | 1.62 V | 0.00 V | +0.0000 | +0.0000 | 477 mV |
| ss_1v62_m40c_caplow | 0.00 V | 1.62 V | -0.0000 | +0.0000 | 405 mV |

## 3 Settling (settle_CORNER_VIN.dat)

Lumped array. SAMPLE falls at 2 us onto the MSB test word (the MSB test step). At 52 us SUB6 falls for VIN = 0 (the first down transition) and MAIN6 rises for VIN = VDD (the first up transition). Time from the edge until `top` stays within 0.5 LSB of its value 50 us later.

| corner | VIN | MSB test step | first transition |
|---|---|---|---|
| tt_1v80_27c | 0.00 V | 11.1 ns | 4.1 ns |
| tt_1v80_27c | 1.80 V | 9.3 ns | 10.4 ns |
| ss_1v62_m40c | 0.00 V | 19.0 ns | 6.2 ns |
| ss_1v62_m40c | 1.62 V | 15.6 ns | 18.6 ns |
| ss_1v62_125c | 0.00 V | 16.5 ns | 4.7 ns |
| ss_1v62_125c | 1.62 V | 14.3 ns | 16.0 ns |
| ff_1v98_125c | 0.00 V | 7.8 ns | 2.4 ns |
| ff_1v98_125c | 1.98 V | 6.9 ns | 7.3 ns |

## 4 Leakage in the held states (leak_CORNER.sp)

SAMPLE and SAMPLE_TOP low, `top` held by a source at the voltage charge leaves there. Current drawn from each source; the total is VDD, VREF and VCM.

| corner | state | VDD | VREF | VCM | VIN | into top | total |
|---|---|---|---|---|---|---|---|
| tt_1v80_27c | MSB test, VIN = 0 | 42.9 pA | 154 pA | 10.9 fA | -169 pA | -47.1 fA | 197 pA |
| tt_1v80_27c | MSB test, VIN = VDD | 25.1 pA | 2.46 pA | 171 fA | 152 pA | 292 fA | 27.7 pA |
| tt_1v80_27c | code 0, VIN = 0 | 54 pA | 19.2 pA | 10.9 fA | -37 pA | -10.9 fA | 73.2 pA |
| tt_1v80_27c | code 255, VIN = VDD | 13.8 pA | 4.61 pA | 10.9 fA | 19.8 pA | -10.9 fA | 18.5 pA |
| ss_1v62_m40c | MSB test, VIN = 0 | 9.09 pA | 645 fA | 10.8 fA | -4.62 pA | -46.5 fA | 9.74 pA |
| ss_1v62_m40c | MSB test, VIN = VDD | 4.77 pA | 557 fA | 11 fA | 994 fA | 59.6 fA | 5.33 pA |
| ss_1v62_m40c | code 0, VIN = 0 | 10.8 pA | 80.6 fA | 10.8 fA | -4.55 pA | -10.8 fA | 10.9 pA |
| ss_1v62_m40c | code 255, VIN = VDD | 3.26 pA | 1.04 pA | 10.8 fA | 911 fA | -10.8 fA | 4.32 pA |
| ss_1v62_125c | MSB test, VIN = 0 | 292 pA | 6.76 nA | -2.31 fA | -6.7 nA | -59.6 fA | 7.05 nA |
| ss_1v62_125c | MSB test, VIN = VDD | 287 pA | 57.3 pA | 18.7 pA | 6.7 nA | 18.8 pA | 363 pA |
| ss_1v62_125c | code 0, VIN = 0 | 420 pA | 852 pA | 10.8 fA | -842 pA | -10.8 fA | 1.27 nA |
| ss_1v62_125c | code 255, VIN = VDD | 160 pA | 100 pA | 10.8 fA | 839 pA | -10.8 fA | 260 pA |
| ff_1v98_125c | MSB test, VIN = 0 | 8.49 nA | 71.6 nA | -13.1 fA | -70 nA | -72 fA | 80.1 nA |
| ff_1v98_125c | MSB test, VIN = VDD | 8.42 nA | 1.64 nA | 42 pA | 69.9 nA | 42.4 pA | 10.1 nA |
| ff_1v98_125c | code 0, VIN = 0 | 12.7 nA | 8.97 nA | 11 fA | -8.81 nA | -11 fA | 21.7 nA |
| ff_1v98_125c | code 255, VIN = VDD | 4.17 nA | 3.05 nA | 11 fA | 8.74 nA | -11 fA | 7.22 nA |
| ff_1v62_125c | MSB test, VIN = 0 | 6.39 nA | 53 nA | -13.2 fA | -51.8 nA | -70.5 fA | 59.4 nA |
| ff_1v62_125c | MSB test, VIN = VDD | 6.39 nA | 1.25 nA | 41 pA | 51.7 nA | 41 pA | 7.68 nA |
| ff_1v62_125c | code 0, VIN = 0 | 9.61 nA | 6.65 nA | 10.8 fA | -6.47 nA | -10.8 fA | 16.3 nA |
| ff_1v62_125c | code 255, VIN = VDD | 3.17 nA | 2.32 nA | 10.8 fA | 6.47 nA | -10.8 fA | 5.5 nA |

## 5 Droop of top through the off reset (droop_CORNER.sp)

MSB test word held, `top` floating for 80 us from the rail that charge leaves it at. LSB counts the charge on the whole top node.

| corner | case | change of top | LSB |
|---|---|---|---|
| tt_1v80_27c | VIN = 0, top at VDD | +0.000 mV | +0.0000 |
| tt_1v80_27c | VIN = VDD, top at 0 | +0.007 mV | +0.0011 |
| ss_1v62_m40c | VIN = 0, top at VDD | +0.000 mV | +0.0000 |
| ss_1v62_m40c | VIN = VDD, top at 0 | +0.001 mV | +0.0002 |
| ss_1v62_125c | VIN = 0, top at VDD | +0.000 mV | +0.0000 |
| ss_1v62_125c | VIN = VDD, top at 0 | +0.375 mV | +0.0685 |
| ff_1v98_125c | VIN = 0, top at VDD | -0.010 mV | -0.0016 |
| ff_1v98_125c | VIN = VDD, top at 0 | +1.018 mV | +0.1624 |
| ff_1v62_125c | VIN = 0, top at VDD | +0.000 mV | +0.0000 |
| ff_1v62_125c | VIN = VDD, top at 0 | +1.056 mV | +0.2058 |

## 6 Charge injected into top when SAMPLE_TOP falls (inject_CORNER_RESET.sp)

| corner | reset | change of top | LSB |
|---|---|---|---|
| tt_1v80_27c | with dummies | -0.019 mV | -0.0032 |
| tt_1v80_27c | without dummies | -1.807 mV | -0.3059 |

## 7 VREF and VSS devices on a control edge (overlap_CORNER.sp)

One switch on a 64-unit group. Charge through the VSS device in the 200 ns after ctl rises, and through the VREF device in the 200 ns after it falls, against the charge the VREF device moves onto the group.

| corner | VSS device, ctl rising | VREF device, ctl falling | moved by VREF |
|---|---|---|---|
| tt_1v80_27c | 0.0629 fC | 0.0518 fC | 1.1 pC |
| ss_1v62_m40c | 0.0593 fC | 0.027 fC | 1.2 pC |
| ss_1v62_125c | 0.0366 fC | 0.0311 fC | 1.2 pC |
| ff_1v98_125c | 0.124 fC | 0.131 fC | 988 fC |

## 8 Hand checks

| figure | run | by hand | ratio |
|---|---|---|---|
| charge moved by the VREF device, tt_1v80_27c (overlap) | 1.1 pC | 64 Cu VREF = 1.07 pC | 1.031 |
| charge moved by the VREF device, ss_1v62_m40c (overlap) | 1.2 pC | 64 Cu VREF = 1.17 pC | 1.026 |
| charge moved by the VREF device, ss_1v62_125c (overlap) | 1.2 pC | 64 Cu VREF = 1.17 pC | 1.026 |
| charge moved by the VREF device, ff_1v98_125c (overlap) | 988 fC | 64 Cu VREF = 953 fC | 1.037 |
| droop with VIN = VDD, tt_1v80_27c (droop, leak) | +0.007 mV | I t / C = 292 fA x 80 us / 2.82 pF = +0.008 mV | 0.802 |
| droop with VIN = VDD, ss_1v62_m40c (droop, leak) | +0.001 mV | I t / C = 59.6 fA x 80 us / 3.33 pF = +0.001 mV | 0.838 |
| droop with VIN = VDD, ss_1v62_125c (droop, leak) | +0.375 mV | I t / C = 18.8 pA x 80 us / 3.33 pF = +0.451 mV | 0.832 |
| droop with VIN = VDD, ff_1v98_125c (droop, leak) | +1.018 mV | I t / C = 42.4 pA x 80 us / 2.37 pF = +1.427 mV | 0.713 |
| droop with VIN = VDD, ff_1v62_125c (droop, leak) | +1.056 mV | I t / C = 41 pA x 80 us / 2.37 pF = +1.382 mV | 0.764 |
