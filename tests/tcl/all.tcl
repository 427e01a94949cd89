# ---------------------------------------------------------------------------
# all.tcl    run every Tcl test file in this folder
# ---------------------------------------------------------------------------

package require tcltest 2

# The totals are read in the hook because runAllTests clears them after
# its final report. The last call carries the totals of every file.
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}

set ::passed 0
set ::failed 0
::tcltest::configure -testdir [file dirname [file normalize [info script]]] \
    -singleproc 1
set fileErrors [::tcltest::runAllTests]

# A test file that fails to load counts as one failure.
if {$fileErrors && $::failed == 0} {
    set ::failed 1
}
puts "tcltest: $::passed passed, $::failed failed"
exit [expr {$::failed > 0}]
