# ---------------------------------------------------------------------------
# bp_row.tcl    builds the row of bottom-plate switches bp_row
# ---------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require becktile

source [file join $root design weights.tcl]
set build [file join $root build mag]
file mkdir $build [file join $root build gds]
foreach old [glob -nocomplain -directory $build bp_row*.mag] {
    file delete $old
}
addpath [file join $root cells]
cd $build

# one switch per bottom-plate net; the main dummy's control is tied low
set nets {}
foreach net [dict keys $weights] {
    lappend nets [list $net [expr {$net eq "maind" ? "VSS" : "ctl_$net"}]]
}
set result [becktile::switch_row bp_row bp_switch $nets]

select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
lassign [dict get $result box] x1 y1 x2 y2
puts [format "bp_row: %.2f um x %.2f um, %d switches, DRC %d" \
    [expr {$x2 - $x1}] [expr {$y2 - $y1}] [llength $nets] $errors]
foreach cell {bp_row bp_row_ptap bp_row_ntap} {
    load $cell
    save $cell
}
load bp_row
gds write [file join $root build gds bp_row.gds]
if {$errors > 0} {
    puts [drc listall why]
    exit 1
}
quit -noprompt
