# ---------------------------------------------------------------------------
# interdigitate.test    pair-cell patterns of matched devices
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tcl becktile route.tcl]

set pair {A {x inp} B {y inn}}

# ---------------------------------------------------------------- patterns ---

test pattern-abba "ABBA puts A on both outer fingers" -body {
    becktile::pattern_cells ABBA $pair tail VSS
} -result {{x y inp inn tail VSS} {y x inn inp tail VSS}}

test pattern-abab "ABAB repeats the same cell" -body {
    becktile::pattern_cells ABAB $pair tail VSS
} -result {{x y inp inn tail VSS} {x y inp inn tail VSS}}

test pattern-aa "AA gives one device on both fingers" -body {
    becktile::pattern_cells AA {A {tail clk}} VSS VSS
} -result {{tail tail clk clk VSS VSS}}

# Gate order along the row, four fingers per two cells: a common-centroid
# pattern must put each device's mean finger position on the row centre.
test pattern-centroid "ABBA fingers share one centroid" -body {
    set position 0
    set sums [dict create]
    foreach cell [becktile::pattern_cells ABBA $pair tail VSS] {
        foreach gate [lrange $cell 2 3] {
            dict lappend sums $gate $position
            incr position
        }
    }
    lmap gate {inp inn} {expr {[tcl::mathop::+ {*}[dict get $sums $gate]] / 2.0}}
} -result {1.5 1.5}

# ------------------------------------------------------------------ errors ---

test pattern-odd "odd pattern fails" -body {
    becktile::pattern_cells ABB $pair tail VSS
} -returnCodes error -result {becktile::interdigitate: pattern "ABB" is not an even run of letters}

test pattern-empty "empty pattern fails" -body {
    becktile::pattern_cells {} $pair tail VSS
} -returnCodes error -match glob -result {becktile::interdigitate: pattern "" *}

test pattern-garbled "pattern with a digit fails" -body {
    becktile::pattern_cells AB1B $pair tail VSS
} -returnCodes error -match glob -result {becktile::interdigitate: pattern "AB1B" *}

test pattern-unknown "letter with no device fails" -body {
    becktile::pattern_cells ABCA $pair tail VSS
} -returnCodes error -result {becktile::interdigitate: device C has no {drain gate}}

test pattern-source "missing source fails" -body {
    becktile::pattern_cells ABBA $pair {} VSS
} -returnCodes error -result {becktile::interdigitate: source and body nets are required}

cleanupTests
