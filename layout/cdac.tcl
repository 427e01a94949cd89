# ---------------------------------------------------------------------------
# cdac.tcl    builds the split capacitor array cdac
# ---------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require becktile

source [file join $root design weights.tcl]
set build [file join $root build mag]
file mkdir $build [file join $root build gds]
foreach old [glob -nocomplain [file join $build cdac.mag] [file join $build cdac_exit.mag]] {
    file delete $old
}

addpath [file join $root cells]
cd $build

set nets   [dict keys $weights]
set values [dict values $weights]
set result [becktile::cc_array cdac $values -nets $nets]

select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "cdac: [dict get $result rows] x [dict get $result cols] units, pitch [dict get $result pitch] um, [dict get $result tracks] tracks, DRC $errors"
save cdac
load cdac_exit
save cdac_exit
load cdac
gds write [file join $root build gds cdac.gds]
if {$errors > 0} {
    puts [drc listall why]
    exit 1
}
quit -noprompt
