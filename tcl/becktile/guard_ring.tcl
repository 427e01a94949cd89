# ---------------------------------------------------------------------------
# guard_ring.tcl    closed tap rings around a box
# ---------------------------------------------------------------------------

namespace eval becktile {

    # outline of ptap_seg and ntap_seg (um); corners are width x width
    variable ring_leaf [dict create width 0.60 length 2.00 contact_pitch 0.50]
}

# ------------------------------------------------------------ placement ---

proc becktile::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Inner box of the ring actually drawn for a requested box: each side grows
# to at least one straight piece and to a whole number of contact pitches.
# The last piece of a side then overlaps its neighbour by whole pitches, so
# the contacts of overlapping pieces coincide.
proc becktile::ring_box {box} {
    variable ring_leaf
    if {[catch {llength $box} count] || $count != 4} {
        error "becktile::ring_box: box \"$box\" is not {x1 y1 x2 y2}"
    }
    foreach value $box {
        if {![string is double -strict $value]} {
            error "becktile::ring_box: box \"$box\" is not numeric"
        }
    }
    lassign $box x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "becktile::ring_box: box \"$box\" is empty or inverted"
    }
    set pitch  [dict get $ring_leaf contact_pitch]
    set length [dict get $ring_leaf length]
    set x1 [snap $x1]
    set y1 [snap $y1]
    set width  [expr {max($length, $pitch * ceil(($x2 - $x1) / $pitch - 1e-9))}]
    set height [expr {max($length, $pitch * ceil(($y2 - $y1) / $pitch - 1e-9))}]
    return [list $x1 $y1 [snap [expr {$x1 + $width}]] [snap [expr {$y1 + $height}]]]
}

proc becktile::RingSpans {from to length} {
    set count [expr {int(ceil(($to - $from) / $length - 1e-9))}]
    set starts {}
    for {set k 0} {$k < $count - 1} {incr k} {
        lappend starts [snap [expr {$from + $k * $length}]]
    }
    lappend starts [snap [expr {$to - $length}]]
    return $starts
}

# Pieces of a closed ring around the box {x1 y1 x2 y2} (um), whose inner edge
# is ring_box of it. Returns {cell x y orientation} for each piece, with x y
# the lower-left corner of the placed outline. Straight pieces are 0 or 90
# (clockwise); a corner cell joins its right and top sides, so the other
# corners are mirrored (h, v) or turned by 180.
proc becktile::ring_segments {box type} {
    variable ring_leaf
    if {$type ni {ptap ntap}} {
        error "becktile::ring_segments: type \"$type\" is not ptap or ntap"
    }
    lassign [ring_box $box] x1 y1 x2 y2
    set width  [dict get $ring_leaf width]
    set length [dict get $ring_leaf length]
    set left   [snap [expr {$x1 - $width}]]
    set bottom [snap [expr {$y1 - $width}]]

    set pieces {}
    foreach {x y orientation} [list $left $bottom 0 $x2 $bottom h $left $y2 v $x2 $y2 180] {
        lappend pieces [list ${type}_corner $x $y $orientation]
    }
    foreach start [RingSpans $x1 $x2 $length] {
        lappend pieces [list ${type}_seg $start $bottom 0]
        lappend pieces [list ${type}_seg $start $y2 0]
    }
    foreach start [RingSpans $y1 $y2 $length] {
        lappend pieces [list ${type}_seg $left $start 90]
        lappend pieces [list ${type}_seg $x2 $start 90]
    }
    return $pieces
}

# Outline {x1 y1 x2 y2} of one placed piece.
proc becktile::piece_outline {piece} {
    variable ring_leaf
    lassign $piece cell x y orientation
    set width  [dict get $ring_leaf width]
    set length [dict get $ring_leaf length]
    if {[string match *_corner $cell]} {
        return [list $x $y [expr {$x + $width}] [expr {$y + $width}]]
    }
    if {$orientation == 90} {
        return [list $x $y [expr {$x + $width}] [expr {$y + $length}]]
    }
    return [list $x $y [expr {$x + $length}] [expr {$y + $width}]]
}

# ----------------------------------------------------------------- layout ---

# Builds cell NAME holding the ring around BOX and returns its outer box. An n-tap ring
# also gets n-well over its whole outer box, so the ring and every PMOS inside
# share one well.
proc becktile::guard_ring {name box type} {
    variable ring_leaf
    set pieces [ring_segments $box $type]

    load $name
    if {[llength [cellname list children $name]] > 0} {
        error "becktile::guard_ring: cell $name already holds instances"
    }
    # origin of each orientation relative to the outline's lower-left
    set length [dict get $ring_leaf length]
    set width  [dict get $ring_leaf width]
    set origin [dict create 0 {0 0} 90 [list 0 $length] h [list $width 0] \
        v [list 0 $width] 180 [list $width $width]]
    set index 0
    foreach piece $pieces {
        lassign $piece cell x y orientation
        lassign [dict get $origin $orientation] dx dy
        place_cell $cell ${cell}_$index [expr {$x + $dx}] [expr {$y + $dy}] $orientation
        incr index
    }

    set width [dict get $ring_leaf width]
    lassign [ring_box $box] x1 y1 x2 y2
    set outer [list [expr {$x1 - $width}] [expr {$y1 - $width}] \
        [expr {$x2 + $width}] [expr {$y2 + $width}]]
    if {$type eq "ntap"} {
        rect nwell {*}$outer
    }
    return $outer
}
