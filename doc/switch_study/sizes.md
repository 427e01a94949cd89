# Bottom-plate switch and top-plate reset: sizes

## 1 Chosen sizes

The sizes below are drawn in `cells/bp_switch.mag` and `cells/top_reset.mag` and
written in their schematics. Every figure quoted here comes from
`python3 doc/switch_study/study.py` (`make switch-study`), whose tables are in
`results.md` beside this file, each under the name of its deck. The MiM load is the
drawn 2 um unit at the corner's cap setting (9.25 fF at tt, 11.24 fF with cap high at
ss, 7.52 fF with cap low at ff), with 450 fF from `top` to VSS as extracted from
`cdac`. The switches were sized on the 4 um unit first. The tables of that run are
`results.md` as committed in c687fef, and they are quoted below where the 4 um unit
decided a size.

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
save area (a switch is 8.05 um by 27.4 um, and `bp_row` is 131.2 um wide) and leakage
(at most 80 nA for all sixteen switches and the reset in any held state at
ff_1v98_125c, against a design target of 1 uA). One leaf keeps one drawing to verify,
and the bottom-plate load of each switch does not enter the charge ratio at `top`.

## 2 Tracking

The VIN gate is weakest where neither device is on: VIN a little above VCM, where
the NMOS has lost its gate drive and the PMOS has not yet gained one. At
ss_1v62_m40c the resistance of the chosen gate peaks at 699 kohm for VIN of 0.95 V
(table 1). On the 4 um unit the worst case was a step from VSS into 0.96 V, slightly
above the 0.80 V to 0.95 V range that the plan names, with the 64-unit group 0.014 LSB
below VIN after 19 us and 0.009 LSB of sampled error. With the 2 um unit the group is
four times lighter and every case near VCM reads below 0.0001 LSB (table 2), at
ss_1v62_m40c, tt_1v80_27c and the crossings ss_1v98_m40c and ss_1v62_m40c with cap
low.

Smaller gates (12/0.15 with 20/0.35) missed the design target on the 4 um unit in
runs made while sizing, which are not kept. In those runs the error also changed by
about a factor of two between one wide device and the same width in 4 um fingers. The
gate works in weak inversion there, where the model's threshold depends on the finger
width, so the study simulates the drawn fingers.

## 3 Excursion of top on a full-scale step

A full-scale step of VIN between samples moves every bottom plate by the full range
within nanoseconds, because the VIN gates are strong at the rails (42 ohm at 0.10 V).
`top` follows by the ratio of the array to the whole top node before the reset can
take the charge away, and it goes 0.56 V above VDD and 0.51 V below VSS at
ss_1v62_m40c, and 0.66 V above VDD at the crossing ss_1v98_m40c (table 2, last two
rows of each corner), where junctions of the reset clamp it. This breaks the rows
`track_overshoot` and `track_undershoot` (0.3 V) as the blocks stand. It does not
cost accuracy, since the reset settles `top` long before SAMPLE_TOP falls. A reset
large enough to follow a nanosecond step cannot be drawn, so the fix must slow the
bottom plates instead, for example a slew-limited drive of the VIN gates, and it is
open.

## 4 Settling, leakage and droop

On the lumped array the MSB test step settles to 0.5 LSB within 19 ns and the first
transition within 19 ns at every corner (table 3), against a design target of 3 us.
The VREF and VSS devices are therefore far larger than settling needs, and they stay
at small fixed sizes. A first version of the settle run applied the first down
transition with VIN at VDD, which drives `top` below VSS, and the reset's junctions
and the off NMOS then pull it back over tens of microseconds. A register never makes
that decision, so the run now lowers SUB6 only for a low input and raises MAIN6 for a
high one.

With `top` at 0 V and VIN at VDD, the off reset NMOS has no gate drive to stop it, and
`top` rises by 1.02 mV over 80 us at ff_1v98_125c, 0.162 LSB, and 0.206 LSB at the
crossing ff_1v62_125c (table 5). Both are inside the row's 0.25 LSB but miss the
design target of 0.1 LSB, because the same leakage now meets a quarter of the
capacitance. On the 4 um unit the reset at 0.5 um gave 0.109 LSB and at 1.0 um
0.053 LSB, which is why it is drawn at 1.0 um. Halving the reset's widths would bring
ff_1v98_125c to 0.097 LSB (a run with a modified copy of the schematic, not kept),
but it would widen the excursion of section 3, so the reset keeps its size until that
is mended. The droop agrees within 30 % with the held-state current into `top` times
80 us over the node's capacitance (table 8). The hand figure is the larger, because
the current falls as `top` rises.

## 5 Charge injection and break before make

When SAMPLE_TOP falls at tt_1v80_27c, `top` moves by -0.019 mV with the dummies and by
-1.8 mV without them, 0.003 LSB against 0.31 LSB (table 6). The injected charge does
not depend on VIN, so what is left is an offset.

On a control edge the device that turns off is off before the other turns on, because
each turn-off edge comes from a single device of the NAND or NOR and each turn-on edge
from a series pair. The charge that passes from VREF to VSS on an edge is at most
0.13 fC at ff_1v98_125c, against 0.99 pC moved onto a 64-unit group (table 7).
