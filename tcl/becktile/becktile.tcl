# ---------------------------------------------------------------------------
# becktile.tcl    tiler package for matched SKY130 structures
# ---------------------------------------------------------------------------

namespace eval becktile {
    variable home [file dirname [file normalize [info script]]]
}

source [file join $becktile::home place.tcl]
if {[info commands ::magic::paint] ne "" || [info commands paint] ne ""} {
    source [file join $becktile::home cc_array.tcl]
}

package provide becktile 0.1
