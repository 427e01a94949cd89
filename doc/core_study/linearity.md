# Linearity of the core from its group weights

## 1 Method

The `linearity` bench takes the capacitance of each of the 16 bottom-plate
groups to `top` on the extracted `sar_core` of each mismatch sample, and
`benches/linearity.py` computes from them the 255 transition levels of
split switching in closed form (`sizing/sar_model.py`), DNL and INL against
the end-point line, and `pass`. A ramp of 64 inputs a code through the
behavioural loop gives the same transitions as a cross-check: the bench
fails when they differ by more than 1/64 LSB on an array with no missing
code.

A group's weight is read from the netlist that signoff hands the bench. An
ngspice run loads the extracted core under the sample's header and prints
the capacitance of every MiM unit as the kit's model evaluates it, mismatch
included (`@c.xdut.xN.c1[capacitance]`). The bench adds the extracted wiring
capacitors between the group's net pieces (`bot_main6__*` and so on, the
names labelled in the top cell) and `top`'s. This is the capacitance that
the plan's measurement sees: with `top` held at VCM by the reset and one
group raised, |v(top)| for a small signal on VREF is in proportion to that
group's capacitance to `top`, wiring included, and the non-linear charge of
the reset, the comparator gate and the junctions does not enter.

The two forms are compared in section 2. The small-signal form needs one
operating point and one AC solve for each of the 15 switched groups, and on
the extracted core it costs 20 to 60 CPU-s a sample, depending on the
extraction (section 4). The read costs about 3.5 CPU-s a sample, and 80
samples and their repeat under the `msb_unit_removed` fault fit the CI. The
small-signal form stays as `doc/core_study/weights_ac.sp`, and
`doc/core_study/weights_check.py RUN_FOLDER` runs it on any folder that the
bench left and compares the two.

## 2 Check of the read against the held top plate's response

`weights_check.py` on sample 1 of `signoff sim` of the bench at
ss_1v62_m40c (extracted core, the tree of this change): every group's
response, scaled so that the 15 sum to the read weights' sum, lies within
5e-6 of its read weight (main6 759.59820 fF read, 759.59892 fF from the
response; main0 11.86641 fF and 11.86635 fF). DNL is 0.03362 LSB from the
read and 0.03361 LSB from the response, INL 0.02862 and 0.02866 LSB, and no
code's DNL or INL differs by more than 0.00009 LSB. The response run took
59.5 CPU-s.

On the ideal array (the schematic core with the drawn reset and
comparator, no mismatch, `signoff sim ... linearity --schematic --samples 0`)
the read gives DNL and INL below 1e-13 LSB, and the held top plate's response
gives a DNL of 0.00007 LSB at ss_1v62_m40c and 0.00005 LSB at ss_1v62_125c
(INL 0.00010 LSB at both), within the 0.02 LSB that the array must show.

## 3 Figures

CI runs 40 samples at each linearity corner. In the run of section 2 (40 samples at
ss_1v62_m40c, an earlier extraction of the same layout) the yield was 1 with
DNL from 0.027 to 0.105 LSB and INL from 0.022 to 0.071 LSB. The read has no
temperature in it: the kit's MiM model has no temperature coefficient and
both ss corners take the high cap corner, so the two corners give the same
weights sample by sample. `make mc` runs 500 samples (`mc.md`): the
yield is 1 at both corners, with a worst DNL of 0.133 LSB (99.7th
percentile 0.110 LSB) and a worst INL of 0.092 LSB (0.087 LSB), inside the
design targets of 0.25 and 0.35 LSB of the plan's budget.

The extracted wiring adds 0.62 to 0.67 fF per unit to every group, inside
the array (`bitload.md`): main0 reads 11.866 fF in sample 1 of section 2,
against 11.239 fF for a unit alone on the schematic at ss_1v62_m40c.

## 4 Faults and costs

With the `msb_unit_removed` patch (SUB[6] of 63 units and a dummy in the
freed site), the layout and the array netlist agree, lvs and drc pass, and
every one of the 40 samples at each corner loses code 127: DNL -1 at code
127, INL 0.52 to 0.60 LSB, yield 0 (`signoff run` of the fault alone on the
tree of this change). The hand calculation for the ideal array in
`tests/test_linearity_bench.py` gives transitions 127 and 128 both at
127/255 of VREF and INL of 126 x 254 / 253 - 127 = -0.502 LSB at
transition 128.

| form | CPU-s a sample, extracted core, ss_1v62_m40c |
|---|---|
| read of the units and wiring (`linearity`, the CI form) | 3.5 (2.5 of it ngspice) |
| held top plate's response, 15 AC solves (`weights_ac.sp`) | 59.5 |
| the same on another extraction of the same layout (`cost_weights.sp`, tt_1v80_27c) | 20 to 47 |

Magic's RC extraction of the same layout differs between runs in its node
numbering and mesh (two extractions of one `.mag` differed in 11,545 lines),
and the operating points of one deck took 47 CPU-s on one and 20 on the
other, because on the first the direct Newton iteration failed and every
operating point fell back to gmin stepping.

## 5 The carry

`benches/carry.py` reads the group capacitances from the extracted
netlist as the linearity bench does (without mismatch), predicts the level
of the transition into code 128 from them in closed form, and converts
that level less and plus 0.5 LSB at transistor level with the XSPICE
register (`benches/carry.sp`), each conversion after the last word of the
code on the far side. It compares the codes with those that the
behavioural loop gives on the same capacitances. The row runs in CI at
both linearity corners. `make carry` runs the transitions into 64, 128 and
192 with the held top plate's small-signal weights (`benches/weights_ac.sp`,
the main dummy weighed as the sub dummy, which the response cannot reach)
beside the read, as a cross-check of the predicted level.

Until this form, the bench predicted the level from the small-signal
weights alone, at 50 to 60 CPU-s a corner against 3.5 for the read, and
ran only in `make carry` (370 CPU-s a run at ss_1v62_m40c). `make carry`
on commit c68ab25 ran both on the same extraction (`carry.md`): the read
predicts the transition into 128 at 127.959 LSB at both corners and the
small-signal weights at 127.960 LSB, 0.00095 and 0.00090 LSB apart, the
transitions into 64 and 192 agree as closely (63.998 against 63.999 LSB,
191.991 against 191.992 LSB), and every conversion gives the predicted
code (`carry_error_lsb` 0). The small-signal form of commit d1ea515 had
put the three levels at 63.999, 127.960 and 191.992 LSB.

The first run on the extracted core at ss_1v62_m40c converted 128.46 LSB to
129 where the weights predict 128. The cause was the deck, not the core:
`rshunt=1e12`, taken from `alternate.sp`, puts a 1e12 ohm shunt on every
node, and the extraction cuts `top` into 396 pieces, so `top` floated on
2.5 Gohm and lost 0.92 mV every 10 us at 0.81 V. `strobe_hold.sp` shows it:
with `top` floating near VCM, the word held and eight strobes of the
comparator, `top` went from 0.80975 V to 0.80233 V with `rshunt=1e12` (the
same deck with that option, in the run that found it), and from 0.81003 V
to 0.80993 V at the first strobe and no further with `rshunt=1e15`
(`signoff sim signoff/outside_ci.toml strobe_hold --corner ss_1v62_m40c`
on the tree of the commit that adds this text). On the schematic `top` is
one node, which is why the shunt had passed the check of `costs.md`. Both
decks now use 1e15 ohm: the carry runs give the predicted codes, and
`alternate` converts 2.5 LSB to 2 and 253.5 LSB to 253 at every corner, the
behavioural loop's codes, where it gave 3 and 254 with 1e12 ohm
(`results.md` sections 6 and 7).

With VIN at the predicted level of transition 128, `top` stands 3.05 mV
above VCM in the MSB test state at ss_1v62_m40c on the schematic and
3.53 mV above it on the extracted core (`pedestal.sp`, same command and
tree as above), about 0.6 LSB at `top`; the first strobe pulls it about
3 mV down while it evaluates. The codes of this section agree with the
weights all the same, which suggests that the two largely cancel at the
decisions; that is not shown, and neither is studied further here.
