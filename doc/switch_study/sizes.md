# Bottom-plate switch and top-plate reset: sizes

## 1 Chosen sizes

The sizes below are drawn in `cells/bp_switch.mag` and `cells/top_reset.mag` and
written in their schematics. Every figure quoted here comes from
`python3 doc/switch_study/study.py`, whose tables are in `results.md` beside this
file, each under the name of its deck. The MiM load is the corner's unit (34.45 fF
at tt, 40.18 fF with cap high at ss, 29.27 fF with cap low at ff), with 5 % of the
array from `top` to VSS.

| device | W/L (um) | why |
|---|---|---|
| VIN gate NMOS | 20/0.15, five fingers of 4 | tracking near the gate's dead zone at ss_1v62_m40c |
| VIN gate PMOS | 32/0.35, eight fingers of 4 | the same, and L of 0.35 um because it is off with VREF across it |
| VREF device (PMOS) | 2/0.35 | settling, with L of 0.35 um against leakage |
| VSS device (NMOS) | 1/0.15 | settling |
| NAND, NOR and inverter | N 1/0.15, P 1/0.35 | drive and break before make |
| reset NMOS | 4/1.0, two fingers of 2 | conductance at VCM, droop through the off device |
| reset PMOS | 2/1.0, two fingers of 1 | charge balance at ff |
| reset dummies | N 2/1.0, P 1/1.0 | half the main devices, source and drain on `top` |

One size serves every bit. The 64-unit group sets the VIN gate, and a smaller group
on the same gate settles faster still, so a variant for the small groups would only
save area (a switch is 8.05 um by 27.4 um, and `bp_row` is 131.2 um wide, about the
width of the array) and leakage (at most 80 nA for all sixteen switches and the
reset in any held state at ff_1v98_125c, against a design target of 1 uA). One leaf
keeps one drawing to verify, and the bottom-plate load of each switch does not enter
the charge ratio at `top`.

## 2 Tracking

The VIN gate is weakest where neither device is on: VIN a little above VCM, where
the NMOS has lost its gate drive and the PMOS has not yet gained one. At
ss_1v62_m40c the resistance of the chosen gate peaks at 699 kohm for VIN of 0.95 V
(table 1), so a 64-unit group at cap high has a time constant of about 1.8 us there.
The worst tracking case is a step from VSS into 0.96 V, slightly above the
0.80 V to 0.95 V range that the plan names. After 19 us the 64-unit group is still
0.014 LSB below VIN, and the charge that sampling stores is 0.009 LSB from the ideal
one (table 2), against a design target of 0.1 LSB. At tt_1v80_27c and at the
crossing ss_1v98_m40c every case is below 0.0001 LSB.

Smaller gates (12/0.15 with 20/0.35) missed the design target in runs made while
sizing, which are not kept. In those runs the error also changed by about a factor
of two between one wide device and the same width in 4 um fingers. The gate works in
weak inversion there, where the model's threshold depends on the finger width, so
the study simulates the drawn fingers.

## 3 Settling, leakage and droop

On the lumped array the MSB test step settles to 0.5 LSB within 58 ns and the
first transition within 64 ns at every corner (table 3), against a design target of
3 us. The VREF and VSS devices are therefore far larger than settling needs, and they
stay at small fixed sizes. A first version of the settle run applied the first down
transition with VIN at VDD, which drives `top` below VSS. The reset's junctions and
the off NMOS then pull it back over tens of microseconds. A register never makes
that decision, so the run now lowers SUB6 only for a low input and raises MAIN6 for
a high one.

With `top` at 0 V and VIN at VDD, the off reset NMOS has no gate drive to stop it,
and `top` rises by 0.39 mV over 80 us at ff_1v98_125c, 0.053 LSB (table 5), and
0.064 LSB at the crossing ff_1v62_125c. With the 0.5 um length first proposed for the
reset, a run of the same script before the change gave 0.109 LSB, over the design
target of 0.1 LSB, which is why the reset is drawn at 1.0 um. Tracking did not lose
by it in that comparison (0.009 LSB against 0.013 LSB). The droop agrees within 10 % with the
held-state current into `top` times 80 us over the node's capacitance (table 8).

## 4 Charge injection and break before make

When SAMPLE_TOP falls at tt_1v80_27c, `top` moves by -0.006 mV with the dummies and
by -0.55 mV without them, 0.0009 LSB against 0.082 LSB (table 6). The injected
charge does not depend on VIN, so what is left is an offset.

On a control edge the device that turns off is off before the other turns on,
because each turn-off edge comes from a single device of the NAND or NOR and each
turn-on edge from a series pair. The charge that passes from VREF to VSS on an edge
is at most 0.062 fC at ff_1v98_125c, against 3.7 pC moved onto a 64-unit group
(table 7).
