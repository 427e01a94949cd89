# ---------------------------------------------------------------------------
# core.test    track order of the bottom-plate channel and the shield pieces
#              of the top route
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tcl becktile core.tcl]

# ------------------------------------------------------------------ helpers ---

# The track index of each net in ORDER, from the top.
proc index_of {order net} {
    return [lsearch -exact $order $net]
}

# "ok" when every lower riser within the clearance of another net's upper
# riser ends on a lower track than that net's; else the first pair.
proc channel_audit {lower upper order {clearance 0.70}} {
    foreach pin $lower {
        lassign $pin net x
        foreach end $upper {
            lassign $end other ux
            if {$other ne $net && abs($x - $ux) < $clearance
                    && [index_of $order $net] < [index_of $order $other]} {
                return "$net ends above $other"
            }
        }
    }
    return ok
}

# --------------------------------------------------------------- channel ---

test channel-free {no riser near another net's: pin order} -body {
    becktile::channel_order {{a 0} {b 8} {c 16}} {{a 1} {b 9} {c 17}}
} -result {a b c}

test channel-one-conflict {a's riser beside b's end: a below b} -body {
    set order [becktile::channel_order {{a 0} {b 8}} {{a 20} {b 0.3}}]
    list $order [channel_audit {{a 0} {b 8}} {{a 20} {b 0.3}} $order]
} -result {{b a} ok}

test channel-other-order {the same conflict with the nets' roles swapped} -body {
    set order [becktile::channel_order {{a 8} {b 0}} {{a 0.3} {b 20}}]
    list $order [channel_audit {{a 8} {b 0}} {{a 0.3} {b 20}} $order]
} -result {{a b} ok}

test channel-just-inside {0.69 um apart is a conflict} -body {
    becktile::channel_order {{a 0} {b 8}} {{a 20} {b 0.69}}
} -result {b a}

test channel-just-outside {0.71 um apart is none} -body {
    becktile::channel_order {{a 0} {b 8}} {{a 20} {b 0.71}}
} -result {a b}

test channel-cycle {two risers that block each other fail} -body {
    becktile::channel_order {{a 0} {b 5}} {{a 5.1} {b 0.1}}
} -returnCodes error -match glob -result {*block each other*}

test channel-missing-end {a net with no upper end fails} -body {
    becktile::channel_order {{a 0} {b 5}} {{a 1}}
} -returnCodes error -match glob -result {*b has no upper end*}

test channel-extra-end {an upper end with no lower pin fails} -body {
    becktile::channel_order {{a 0}} {{a 1} {b 3}}
} -returnCodes error -match glob -result {*differ in nets*}

test channel-garbled {a pin that is not {net x} fails} -body {
    becktile::channel_order {{a zero}} {{a 1}}
} -returnCodes error -match glob -result {*is not {net x}*}

test channel-twice {a net with two lower pins fails} -body {
    becktile::channel_order {{a 0} {a 4}} {{a 1}}
} -returnCodes error -match glob -result {*two lower pins*}

# The sar_core channel: bp_row's pins at 8.05 um pitch under the array's
# bus ends, read from the built layouts.
test channel-core {the core's 16 nets meet every clearance} -body {
    set nets {main6 main5 main4 main3 main2 main1 main0 maind sub6 sub5 sub4 sub3 sub2 sub1 sub0 subd}
    set ends {-2.6 -3.4 -4.2 -5.0 -5.8 -6.6 -7.4 112.44 -8.2 -9.0 -9.8 -10.6 -11.4 -12.2 118.04 -13.0}
    set lower {}
    set upper {}
    set k 0
    foreach net $nets x $ends {
        lappend lower [list $net [expr {-10.48 + 8.05 * $k}]]
        lappend upper [list $net $x]
        incr k
    }
    set order [becktile::channel_order $lower $upper]
    list [llength $order] [channel_audit $lower $upper $order] \
        [expr {[index_of $order main5] > [index_of $order main6]}] \
        [expr {[index_of $order main6] > [index_of $order sub3]}] \
        [expr {[index_of $order main6] > [index_of $order sub4]}]
} -result {16 ok 1 1 1}

# ----------------------------------------------------------------- shield ---

test shield-plain {no landing: one piece inside the gaps} -body {
    becktile::shield_spans 0 10 {} 0.3 0.5
} -result {{0.3 9.5}}

test shield-cut {a landing cuts the pad's half and the clearance each side} -body {
    becktile::shield_spans 0 10 {4} 0.3 0
} -result {{0.3 3.4} {4.6 10}}

test shield-two-cuts {landings given out of order} -body {
    becktile::shield_spans 0 10 {8 3} 0 0
} -result {{0 2.4} {3.6 7.4} {8.6 10}}

test shield-end-landing {a landing at the end leaves no piece past it} -body {
    becktile::shield_spans 0 10 {9.7} 0.3 0
} -result {{0.3 9.1}}

test shield-off-segment {a landing off the segment fails} -body {
    becktile::shield_spans 0 10 {12} 0 0
} -returnCodes error -match glob -result {*lies off the segment*}

test shield-inverted {an inverted segment fails} -body {
    becktile::shield_spans 10 0 {} 0 0
} -returnCodes error -match glob -result {*empty or inverted*}

cleanupTests
