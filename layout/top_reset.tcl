# ---------------------------------------------------------------------------
# top_reset.tcl    GDS of the top-plate reset leaf for the layout checks
# ---------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build gds]
addpath [file join $root cells]
load top_reset
gds write [file join $root build gds top_reset.gds]
quit -noprompt
