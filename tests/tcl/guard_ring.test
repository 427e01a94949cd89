# ---------------------------------------------------------------------------
# guard_ring.test    ring pieces close around boxes of any size
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tcl becktile place.tcl]
source [file join $here .. .. tcl becktile guard_ring.tcl]

# ------------------------------------------------------------------ helpers ---

proc inside {x y outline} {
    lassign $outline x1 y1 x2 y2
    expr {$x >= $x1 - 1e-9 && $x <= $x2 + 1e-9 && $y >= $y1 - 1e-9 && $y <= $y2 + 1e-9}
}

proc covered {x y pieces} {
    foreach piece $pieces {
        if {[inside $x $y [becktile::piece_outline $piece]]} {
            return 1
        }
    }
    return 0
}

# Walks three loops (inner edge, middle and outer edge of the band) in 10 nm
# steps and returns the first point that no piece covers, or "closed".
proc first_gap {box pieces} {
    lassign [becktile::ring_box $box] x1 y1 x2 y2
    set width 0.60
    foreach offset [list 0.001 [expr {$width / 2.0}] [expr {$width - 0.001}]] {
        set left   [expr {$x1 - $offset}]
        set right  [expr {$x2 + $offset}]
        set bottom [expr {$y1 - $offset}]
        set top    [expr {$y2 + $offset}]
        set steps [expr {int(($right - $left) / 0.01)}]
        for {set k 0} {$k <= $steps} {incr k} {
            set x [expr {$left + $k * ($right - $left) / $steps}]
            foreach y [list $bottom $top] {
                if {![covered $x $y $pieces]} {
                    return [format "%.3f %.3f" $x $y]
                }
            }
        }
        set steps [expr {int(($top - $bottom) / 0.01)}]
        for {set k 0} {$k <= $steps} {incr k} {
            set y [expr {$bottom + $k * ($top - $bottom) / $steps}]
            foreach x [list $left $right] {
                if {![covered $x $y $pieces]} {
                    return [format "%.3f %.3f" $x $y]
                }
            }
        }
    }
    return closed
}

# Every piece lies in the band between the inner box and the outer box.
proc in_band {box pieces} {
    lassign [becktile::ring_box $box] x1 y1 x2 y2
    foreach piece $pieces {
        lassign [becktile::piece_outline $piece] a b c d
        if {$a < $x1 - 0.6 - 1e-9 || $b < $y1 - 0.6 - 1e-9
                || $c > $x2 + 0.6 + 1e-9 || $d > $y2 + 0.6 + 1e-9} {
            return "outside: $piece"
        }
        if {$a < $x2 - 1e-9 && $c > $x1 + 1e-9 && $b < $y2 - 1e-9 && $d > $y1 + 1e-9} {
            return "inside the box: $piece"
        }
    }
    return ok
}

# Requested box lies within the drawn inner box.
proc encloses {box} {
    lassign $box a b c d
    lassign [becktile::ring_box $box] x1 y1 x2 y2
    expr {$x1 <= $a && $y1 <= $b && $x2 >= $c && $y2 >= $d}
}

# ---------------------------------------------------------------- closure ---

set boxes {
    whole       {0 0 10 6}
    ragged      {0 0 7.3 4.1}
    offset      {-3.215 12.04 9.9 15.0}
    small       {1 1 1.2 1.3}
    one_piece   {0 0 2 2}
    tall        {0 0 2.6 31.7}
}
foreach {label box} $boxes {
    foreach type {ptap ntap} {
        test ring-close-$label-$type "ring around $label box closes ($type)" -body {
            set pieces [becktile::ring_segments $box $type]
            list [first_gap $box $pieces] [in_band $box $pieces] [encloses $box]
        } -result {closed ok 1}
    }
}

test ring-cells "pieces use the cells of the type" -body {
    lsort -unique [lmap piece [becktile::ring_segments {0 0 7.3 4.1} ntap] {lindex $piece 0}]
} -result {ntap_corner ntap_seg}

test ring-overlap-whole-pitches "overlapping pieces start on the contact pitch" -body {
    set starts {}
    foreach piece [becktile::ring_segments {0 0 7.3 4.1} ptap] {
        lassign $piece cell x y angle
        if {$cell eq "ptap_seg" && $angle == 0} {
            lappend starts [expr {round($x * 200) % 100}]
        }
    }
    lsort -unique $starts
} -result 0

# The walker itself must see a piece taken out.
test ring-gap-found "a missing piece leaves a gap" -body {
    set pieces [becktile::ring_segments {0 0 10 6} ptap]
    set index [lsearch -index 0 $pieces ptap_seg]
    first_gap {0 0 10 6} [lreplace $pieces $index $index]
} -match regexp -result {^-?[0-9.]+ -?[0-9.]+$}

test ring-corner-found "a missing corner leaves a gap" -body {
    set pieces [becktile::ring_segments {0 0 10 6} ntap]
    first_gap {0 0 10 6} [lrange $pieces 1 end]
} -result {-0.001 -0.001}

# ----------------------------------------------------------------- errors ---

foreach {label box} {
    zero_width   {0 0 0 5}
    zero_height  {0 0 5 0}
    negative     {0 0 -3 5}
    inverted     {4 4 1 1}
} {
    test ring-error-$label "$label box fails" -body {
        becktile::ring_segments $box ptap
    } -returnCodes error -match glob -result {becktile::ring_box: box * is empty or inverted}
}

test ring-error-garbled "non-numeric box fails" -body {
    becktile::ring_segments {0 0 a 5} ptap
} -returnCodes error -match glob -result {becktile::ring_box: box * is not numeric}

test ring-error-short "box with three numbers fails" -body {
    becktile::ring_segments {0 0 5} ptap
} -returnCodes error -match glob -result {becktile::ring_box: box * is not {x1 y1 x2 y2}}

test ring-error-type "unknown tap type fails" -body {
    becktile::ring_segments {0 0 5 5} xtap
} -returnCodes error -result {becktile::ring_segments: type "xtap" is not ptap or ntap}

cleanupTests
