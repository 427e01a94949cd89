# ---------------------------------------------------------------------------
# pkgIndex.tcl    package index of becktile
# ---------------------------------------------------------------------------

package ifneeded becktile 0.1 [list source [file join $dir becktile.tcl]]
