# becktile

becktile is a Tcl library of hand-drawn Magic leaf cells and the procedures
that tile them into matched SKY130 structures: common-centroid capacitor arrays
with a dummy ring and grounded shields, interdigitated pairs and closed guard
rings. It is proved on `sar_core`, the analog core of a single-ended 8-bit
split-capacitor SAR ADC at 1.8 V and 10 kS/s. Every layout of the core is built
by the tiler from the leaf cells in `cells/`, and every schematic is written in
SPICE or typed out from the one weight list `design/weights.tcl`.

## 1 Set-up

Two commands build and check the project from a clean clone.

| command | does |
|---|---|
| `make` | builds every layout and netlist from source into `build/` |
| `make test` | runs the own tests and layout checks, then `signoff run signoff/sar_core.toml`, then prints `signoff/pending` |

`make check-layout` runs the own layout check alone (every MOS gate inside a
closed guard ring of its kind). The project needs Magic, Netgen, ngspice, KLayout, OpenVAF, xschem, Tcl 8.6,
Python 3 with the packages in `requirements.txt`, the sky130A PDK under
`PDK_ROOT`, and the sign-off command `signoff`. `.ci/run` installs the packages
and checks that the tools are present.

## 2 Sign-off

`signoff run signoff/sar_core.toml` judges the design against the locked
specification `signoff/sar_core.limits.toml`. Its last line decides, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in
`signoff/pending`, which also names every part of the specification not built
yet.
