# cdac: stub necks and the capacitance of each bit to the top plate

## 1 Design change

This study describes the array with the first 4 um unit, before the unit was
resized to 2 um and the tracks moved under the channel shield (`doc/sizing.md`).

Each unit has four stubs of metal4 on its top plate. Their first 1.34 um from
the plate lie where capm.11 keeps every unrelated metal3 away, so no shield can
reach under them. The tiler used to run bottom-plate tracks and their metal1
jogs under these necks. It now lays tracks only in the slots that clear every
neck (1.58, 2.02, 2.46, 2.90, 3.78, 4.22, 4.66 and 5.10 um above a row's lower
edge, eight in all, of which `cdac` uses six), and a jog that would cross the
left neck runs up the middle of the column gap instead.

The shield check (`checks/shield.py`, run by `make check-layout`) measured the
array before and after the change. It was run on the GDS of `cdac` built at
commit 571ce45 and on the build of the commit that added this file.

| metal of another net under a neck | before | after |
|---|---|---|
| metal2 | 214 pieces, 77.62 um2 | none |
| metal1 | 32 pieces, 3.07 um2 | none |
| necks found identical on every unit | 256 plates, 548.86 um2 | 256 plates, 548.86 um2 |

The pieces are counted after merging, one piece per neck and layer. A count
of 290 metal2 pieces (about 83 um2) made before this study, by another method,
was not repeated.

## 2 Capacitance of each bit to the top plate

The figures below come from `signoff extract signoff/sar_core.toml cdac`
followed by `python3 sizing/bitcap.py build/extracted/cdac.spice` at
tt. The script sums the extracted wiring capacitors between each net and
`top`, and an ngspice AC run that drives `top` with the other ports at 0 V
gives each net's whole capacitance to `top` (MiM units and wiring). The two
agree to the unit value, 34.445 fF. The table gives, per unit, the wiring
capacitance and the whole capacitance with its deviation from the mean per
unit of the 256.

| net | units | wiring before (fF) | per unit before (fF) | deviation before | wiring after (fF) | per unit after (fF) | deviation after |
|---|---|---|---|---|---|---|---|
| main6 | 64 | 1.770 | 36.215 | -0.07 % | 1.770 | 36.215 | -0.09 % |
| main5 | 32 | 1.804 | 36.249 | +0.02 % | 1.804 | 36.249 | +0.00 % |
| main4 | 16 | 1.796 | 36.241 | +0.00 % | 1.797 | 36.242 | -0.02 % |
| main3 | 8 | 1.855 | 36.300 | +0.16 % | 1.860 | 36.305 | +0.16 % |
| main2 | 4 | 1.860 | 36.305 | +0.18 % | 1.860 | 36.305 | +0.16 % |
| main1 | 2 | 1.889 | 36.334 | +0.26 % | 1.915 | 36.360 | +0.31 % |
| main0 | 1 | 1.972 | 36.417 | +0.48 % | 1.972 | 36.417 | +0.47 % |
| maind | 1 | 2.018 | 36.463 | +0.61 % | 2.018 | 36.463 | +0.59 % |
| sub6 | 64 | 1.775 | 36.220 | -0.06 % | 1.783 | 36.228 | -0.06 % |
| sub5 | 32 | 1.784 | 36.229 | -0.03 % | 1.789 | 36.234 | -0.04 % |
| sub4 | 16 | 1.841 | 36.286 | +0.12 % | 1.856 | 36.301 | +0.15 % |
| sub3 | 8 | 1.828 | 36.273 | +0.09 % | 1.878 | 36.323 | +0.21 % |
| sub2 | 4 | 1.870 | 36.315 | +0.20 % | 1.914 | 36.359 | +0.31 % |
| sub1 | 2 | 1.926 | 36.371 | +0.36 % | 1.936 | 36.381 | +0.37 % |
| sub0 | 1 | 1.932 | 36.377 | +0.38 % | 2.030 | 36.475 | +0.63 % |
| subd | 1 | 1.916 | 36.361 | +0.33 % | 1.979 | 36.424 | +0.49 % |

The same runs give `top` 285.3 fF to VSS in both builds and 107.4 fF (before)
and 106.8 fF (after) to the substrate. Signoff's figures for the array are
below, from `make test` at commit 571ce45 and at the commit that added this
file.

| figure | before | after |
|---|---|---|
| `cdac.area_um2` | 25,732 | 25,732 |
| `cdac.wiring_fF` | 2,934.2 | 2,910.3 |

## 3 Reading

Clearing the necks did not narrow the spread of the per-unit capacitance. The
largest deviation went from +0.61 % (maind) to +0.63 % (sub0), and the SUB
bits gained up to 0.10 fF of wiring per unit (sub0), because their tracks now
run in the slots just above the side necks and their jogs pass the neck ends
in the column gaps. The bit metal that lay under the necks therefore carried
little of the coupling. The excess over the 64-unit nets falls with the unit
count, about 0.2 fF for each single-unit net, which points to routing that
does not scale with weight (tracks and buses), not to the units.

In LSB the spread is small. A deviation of d on a bit of w units moves that
bit by d w LSB: +0.63 % on sub0 is 0.006 LSB, and -0.09 % on main6 is
0.06 LSB, against a DNL design target of 0.25 LSB. The source of the
remaining per-unit excess was not traced further.
