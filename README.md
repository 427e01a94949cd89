# becktile

becktile is a Tcl library of hand-drawn Magic leaf cells and the procedures
that tile them into matched SKY130 structures: common-centroid capacitor arrays
with a dummy ring and grounded shields, interdigitated pairs and closed guard
rings. It is proved on `sar_core`, the analog core of a single-ended 8-bit
split-capacitor SAR ADC at 1.8 V and 10 kS/s. Every layout of the core is built
by the tiler from the leaf cells in `cells/`, and every schematic is written in
SPICE or typed out from the one weight list `design/weights.tcl`.

`VCM` must come from a low-impedance source at VDD/2, as in every bench. It
is the comparator's reference input and takes the comparator's kickback and
the top-plate reset's charge, so an undecoupled resistive divider fails the
offset row, and a `VCM` that recharges slowly shifts the codes.

## 1 Set-up

Two commands build and check the project from a clean clone.

| command | does |
|---|---|
| `make` | builds every layout and netlist from source into `build/` |
| `make test` | runs the own tests and layout checks, then `signoff run signoff/sar_core.toml`, then prints `signoff/pending` |

`make sizing` chooses the unit capacitor and the comparator's input pair and
writes them to `design/params.tcl` and `design/params.spice`, `make switch-study` runs the study of the
bottom-plate switch and the top-plate reset in `doc/switch_study`, and
`make acquisition-study` weighs the reset period against slowed VIN gates in
`doc/core_study/acquisition.md`. `make mc` runs 500 mismatch samples of
`linearity` and the comparator's offset through `signoff sim` and writes
`doc/core_study/mc.md`, and `make carry` converts either side of the
transitions into codes 64, 128 and 192 at the two linearity corners, with
the held top plate's small-signal weights beside the read capacitances as
a cross-check of each predicted level, and writes
`doc/core_study/carry.md`; CI converts about the transition into 128
alone. `make fft` converts 64 samples of a coherent
sine at transistor level on the extracted core at every corner (the `fft`
bench of `signoff/outside_ci.toml`) with the behavioural short form
`fft_model` beside it, and writes `doc/core_study/fft.md` and
`doc/core_study/fft_spectrum.png`; it takes over an hour on eight cores.
`make energy` runs the whole conversion cycle at 16 codes in split and
conventional mode at every corner and writes `doc/core_study/energy.md` and
`doc/core_study/energy_per_code.png`. The plots need matplotlib. The others take tens of minutes on eight cores. `make check-layout` runs the own layout checks alone: every coupling of the
extracted comparator that matters for its offset equal to its mirror image
within 10 % or 0.2 fF, every MOS gate of the comparator inside a closed guard
ring of its kind, and every metal4 shape of the array's top plate over the
grounded metal3 shield, apart from the stub necks and the exit cell. The same
checks run on the built `sar_core`: the shield check follows `top` from the
array's exit to the landings at the reset and the comparator (named cell
`sar_core_land`) and fails any metal of a bottom-plate net under the route,
and the coupling check reads the comparator's nets inside the extracted core.
`layout/sar_core.tcl` builds the core: `bp_row` under `cdac` with the
bottom-plate channel between them, `top_reset` and the comparator above the
array's exit, the shielded top route, supply straps and edge pins. The project needs Magic, Netgen, ngspice, KLayout, OpenVAF, xschem, Tcl 8.6,
Python 3 with the packages in `requirements.txt`, the sky130A PDK under
`PDK_ROOT`, and the sign-off command `signoff`. `.ci/run` installs the packages
and checks that the tools are present.

## 2 Using the tiler

The tiler is the Tcl package `becktile`, loaded into Magic with the sky130A
technology. The script below builds a common-centroid array of four bits and
a p-tap guard ring around a box, and shows one error. Set `BECKTILE` to the
folder of this clone and run it with
`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc example.tcl`.
The cells are written to the current folder.

```tcl
lappend auto_path [file join $env(BECKTILE) tcl]
package require becktile
addpath [file join $env(BECKTILE) cells]

# common-centroid array of four bits, 8 4 2 1 units
set array [becktile::cc_array my_dac {8 4 2 1} -nets {d3 d2 d1 d0}]
lassign [dict get $array pitch] pitch_x pitch_y
puts "my_dac: [dict get $array rows] x [dict get $array cols] units,\
    pitch $pitch_x um by $pitch_y um, [dict get $array tracks] tracks"
save my_dac
load my_dac_exit
save my_dac_exit

# p-tap guard ring around a 10 um x 6 um box
set outer [becktile::guard_ring my_ring {0 0 10 6} ptap]
puts "my_ring: outer box $outer um"
save my_ring

# net names that do not match the weights
if {[catch {becktile::cc_array bad_dac {8 4 2 1} -nets {d3 d2}} message]} {
    puts "error: $message"
}
quit -noprompt
```

It prints the lines below.

```text
my_dac: 4 x 4 units, pitch 5.88 um by 5.88 um, 2 tracks
my_ring: outer box -0.6 -0.6 10.6 6.6 um
error: becktile::cc_array: 2 net names for 4 weights
```

Each call returns a value and raises a Tcl error, naming the procedure, when
its input is wrong. The calls are listed below.

| call | returns | errors |
|---|---|---|
| `becktile::cc_array NAME WEIGHTS ?-nets NETS? ?-unit CELL? ?-dummy CELL?` | a dict of `rows`, `cols` (units, without the dummy ring), `pitch` ({x y} in um), `placement` ({row col bit} per unit) and `tracks` (most bottom-plate tracks on one side of a row). Cell NAME holds the array, with pins for each net of NETS (b0, b1 ... by default), `top` and `VSS`, and cell NAME_exit holds the exit of the top net | a weight that is not a positive integer, an unknown option, a net count other than the weight count, a repeated net name, `top` or `VSS` as a net name, a cell NAME that already holds instances, no grid up to 64 x 64 that keeps every bit's centroid within one pitch of the centre (naming the bit and its distance) |
| `becktile::guard_ring NAME BOX TYPE` | the outer box {x1 y1 x2 y2} in um of the closed ring drawn in cell NAME around BOX {x1 y1 x2 y2}; an n-tap ring also gets n-well over that box | TYPE other than `ptap` or `ntap`, a box that is not four numbers or is empty, a cell NAME that already holds instances |
| `becktile::grid WEIGHTS ?LIMIT?` | {rows cols}, the first shape that keeps every centroid within LIMIT pitches (1.0 by default) | as for cc_array's weights and grid |
| `becktile::place WEIGHTS ROWS COLS` | the placement alone, {row col bit} per unit | bad weights or sizes, a grid too small |
| `becktile::channel_order LOWER UPPER ?CLEARANCE?` | the nets of a channel from the track nearest the upper row down, so that no riser from a lower pin {net x} comes within CLEARANCE (0.70 um) of another net's riser from its upper end {net x} | a pin that is not {net x}, a net with two lower pins or no upper end, risers that block each other |
| `becktile::bit_channel LOWER UPPER Y_LOW Y_TOP` | a dict net -> track centre; paints one metal2 track per net with metal3 risers from the metal2 pins whose tops lie at Y_LOW and up to the upper ends {net x y} | as channel_order, and tracks that do not fit above Y_LOW |
| `becktile::top_route X Y1 Y2 LAND LANDINGS GAP1 GAP2` | the shield pieces {x1 y1 x2 y2}; paints a vertical metal4 route over a metal3 shield cut at each landing {x y}, an instance of landing cell LAND (`becktile::landing_cell NAME` draws it) | a landing off the route, an inverted route |
| `becktile::via_stack X Y FROM TO` | vias from metal FROM up to metal TO at X Y with pads between | metals outside 1 to 4 or not rising |

## 3 Sign-off

`signoff run signoff/sar_core.toml` judges the design against the locked
specification `signoff/sar_core.limits.toml`. Its last line decides, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in
`signoff/pending`, which also names every part of the specification not built
yet.
