# ---------------------------------------------------------------------------
# becktile.tcl    tiler package for matched SKY130 structures
# ---------------------------------------------------------------------------

namespace eval becktile {
    variable home [file dirname [file normalize [info script]]]
}

# Placement runs in any Tcl; the drawing procedures need Magic when called.
foreach part {place paint cc_array guard_ring route switch_row core} {
    source [file join $becktile::home $part.tcl]
}

package provide becktile 0.1
