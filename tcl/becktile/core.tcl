# ---------------------------------------------------------------------------
# core.tcl    wiring between placed blocks: the bottom-plate channel, the
#             shielded top-plate route with its landings, via stacks and
#             supply straps
# ---------------------------------------------------------------------------

namespace eval becktile {

    # core wiring (um)
    # A channel track is metal2; a riser is metal3 with a via2 at each end.
    # The track pitch lets a riser end 0.30 um (m3.2) from the riser of
    # another net one track away. The route is metal4 over a metal3 shield
    # wider by "margin" on each side, cut "clear" around a landing's pad.
    variable core_rule [dict create \
        track       0.28 \
        track_pitch 0.72 \
        riser       0.40 \
        via2        0.30 \
        pad_reach   0.50 \
        route       0.40 \
        margin      0.30 \
        clear       0.30 \
        m3_space    0.30 \
        pad         0.60 \
        stack_pad   0.50 \
        via         {via1 0.30 via2 0.30 via3 0.36}]
}

# ---------------------------------------------------------------- channel ---

# Track order of a channel between a row of LOWER pins and a row of UPPER
# ends, each a list of {net x}. Every net has one metal2 track; its lower
# riser climbs from its pin to the track and its upper riser drops from its
# end to the track. A lower riser that comes within CLEARANCE of another
# net's upper riser in x must end on a lower track than that net's. Returns
# the nets from the track nearest the upper row down.
proc becktile::channel_order {lower upper {clearance 0.70}} {
    set below [ChannelPairs $lower $upper $clearance]
    set order {}
    set left [lmap pin $lower {lindex $pin 0}]
    while {[llength $left] > 0} {
        # the next track from the top: a net that no remaining net must
        # stay above, the first such in pin order
        set next ""
        foreach net $left {
            set blocked 0
            foreach other $left {
                if {$other ne $net && [dict exists $below $net,$other]} {
                    set blocked 1
                    break
                }
            }
            if {!$blocked} {
                set next $net
                break
            }
        }
        if {$next eq ""} {
            error "becktile::channel_order: risers of [join $left {, }] block each other"
        }
        lappend order $next
        set left [lsearch -all -inline -not -exact $left $next]
    }
    return $order
}

# Pairs "A,B" where net A's track must lie below net B's.
proc becktile::ChannelPairs {lower upper clearance} {
    set ends [dict create]
    foreach pin $upper {
        if {[llength $pin] != 2 || ![string is double -strict [lindex $pin 1]]} {
            error "becktile::channel_order: upper end \"$pin\" is not {net x}"
        }
        dict set ends [lindex $pin 0] [lindex $pin 1]
    }
    set seen [dict create]
    foreach pin $lower {
        if {[llength $pin] != 2 || ![string is double -strict [lindex $pin 1]]} {
            error "becktile::channel_order: lower pin \"$pin\" is not {net x}"
        }
        set net [lindex $pin 0]
        if {[dict exists $seen $net]} {
            error "becktile::channel_order: net $net has two lower pins"
        }
        if {![dict exists $ends $net]} {
            error "becktile::channel_order: net $net has no upper end"
        }
        dict set seen $net 1
    }
    if {[dict size $ends] != [dict size $seen]} {
        error "becktile::channel_order: upper ends and lower pins differ in nets"
    }
    set below [dict create]
    foreach pin $lower {
        lassign $pin net x
        dict for {other end_x} $ends {
            if {$other ne $net && abs($x - $end_x) < $clearance} {
                dict set below $net,$other 1
            }
        }
    }
    return $below
}

# Paints the channel: for each net a metal3 riser from its lower pin (the
# top of a metal2 pin at Y_LOW) up to its track, the track, and a metal3
# riser from the track up to Y of its upper end (a metal3 bus whose bottom
# lies at or above it). The top track is centred at Y_TOP. Returns a dict
# net -> track centre.
proc becktile::bit_channel {lower upper y_low y_top} {
    variable core_rule
    set pitch [dict get $core_rule track_pitch]
    set ends [dict create]
    foreach pin $upper {
        dict set ends [lindex $pin 0] [lrange $pin 1 2]
    }
    set xs [dict create]
    foreach pin $lower {
        dict set xs [lindex $pin 0] [lindex $pin 1]
    }
    set order [channel_order $lower [lmap pin $upper {lrange $pin 0 1}]]
    set bottom [expr {$y_top - ([llength $order] - 1) * $pitch}]
    if {$bottom - [dict get $core_rule pad_reach] - 0.3 < $y_low} {
        error "becktile::bit_channel: [llength $order] tracks do not fit above y = $y_low"
    }
    set centres [dict create]
    set k 0
    foreach net $order {
        set ty [expr {$y_top - $k * $pitch}]
        lassign [dict get $ends $net] end_x end_y
        set x [dict get $xs $net]
        PinPad $x $y_low
        Riser $x [expr {$y_low + 0.3}] $ty
        Riser $end_x $ty $end_y
        ChannelTrack $x $end_x $ty
        dict set centres $net $ty
        incr k
    }
    return $centres
}

# metal2 pad on a 0.26 um pin top at Y, with a via2 0.3 um above it
proc becktile::PinPad {x y} {
    variable core_rule
    set half [expr {[dict get $core_rule via2] / 2.0}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.5}]
    rect via2 [expr {$x - $half}] [expr {$y + 0.3 - $half}] [expr {$x + $half}] \
        [expr {$y + 0.3 + $half}]
}

# metal3 riser centred at X between Y1 and Y2, 0.2 um past each end
proc becktile::Riser {x y1 y2} {
    variable core_rule
    set half [expr {[dict get $core_rule riser] / 2.0}]
    set low  [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    rect m3 [expr {$x - $half}] [expr {$low - 0.2}] [expr {$x + $half}] [expr {$high + 0.2}]
}

# metal2 track at TY from X1 to X2 with a via2 at each end
proc becktile::ChannelTrack {x1 x2 ty} {
    variable core_rule
    set half_track [expr {[dict get $core_rule track] / 2.0}]
    set half_via   [expr {[dict get $core_rule via2] / 2.0}]
    set left  [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    rect m2 [expr {$left - 0.2}] [expr {$ty - $half_track}] [expr {$right + 0.2}] \
        [expr {$ty + $half_track}]
    foreach x [list $x1 $x2] {
        rect via2 [expr {$x - $half_via}] [expr {$ty - $half_track}] [expr {$x + $half_via}] \
            [expr {$ty + $half_track}]
    }
}

# ------------------------------------------------------------ top route ---

# Shield pieces of a straight route segment from A to B along one axis
# (x or y), cut around the landings at the positions in CUTS along that
# axis. Each piece is {from to} along the axis; the shield starts and ends
# GAP_A and GAP_B inside the segment's ends. Pure geometry, for tests.
proc becktile::shield_spans {a b cuts gap_a gap_b} {
    variable core_rule
    set half_cut [expr {[dict get $core_rule pad] / 2.0 + [dict get $core_rule clear]}]
    if {$b <= $a} {
        error "becktile::shield_spans: segment from $a to $b is empty or inverted"
    }
    set spans {}
    set from [expr {$a + $gap_a}]
    foreach cut [lsort -real $cuts] {
        if {$cut < $a || $cut > $b} {
            error "becktile::shield_spans: landing at $cut lies off the segment $a to $b"
        }
        set to [expr {$cut - $half_cut}]
        if {$to > $from} {
            lappend spans [list $from $to]
        }
        set from [expr {$cut + $half_cut}]
    }
    set to [expr {$b - $gap_b}]
    if {$to > $from} {
        lappend spans [list $from $to]
    }
    return $spans
}

# A landing cell: a via3 on a metal3 pad under a metal4 pad, centred on its
# origin. The shield check exempts it by its name. A via2 below it, where
# the landing meets metal2, is painted beside the instance.
proc becktile::landing_cell {name} {
    variable core_rule
    set half_pad [expr {[dict get $core_rule pad] / 2.0}]
    set via [dict get $core_rule via]
    load $name
    rect m3 -$half_pad -$half_pad $half_pad $half_pad
    rect m4 -$half_pad -$half_pad $half_pad $half_pad
    ViaSquare via3 0 0 [dict get $via via3]
}

# Vertical top-plate route at X from Y1 to Y2 on metal4, over a metal3
# shield cut at each landing in LANDINGS ({x y} of an instance of landing
# cell LAND, on or beside the route). The shield keeps GAP1 and GAP2 from
# the ends. Returns the shield pieces as {x1 y1 x2 y2}.
proc becktile::top_route {x y1 y2 land landings gap1 gap2} {
    variable core_rule
    set half   [expr {[dict get $core_rule route] / 2.0}]
    set margin [dict get $core_rule margin]
    rect m4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    set k 0
    set cuts {}
    foreach point $landings {
        lassign $point lx ly
        place_cell $land ${land}_$k $lx $ly
        lappend cuts $ly
        incr k
    }
    set pieces {}
    foreach span [shield_spans $y1 $y2 $cuts $gap1 $gap2] {
        lassign $span from to
        set piece [list [expr {$x - $half - $margin}] $from [expr {$x + $half + $margin}] $to]
        rect m3 {*}$piece
        lappend pieces $piece
    }
    return $pieces
}

# -------------------------------------------------------------- supplies ---

# A square via of SIZE centred at X Y
proc becktile::ViaSquare {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias from metal FROM up to metal TO (1 to 4) at X Y, with a pad on each
# metal between them.
proc becktile::via_stack {x y from to} {
    variable core_rule
    set via [dict get $core_rule via]
    set half [expr {[dict get $core_rule stack_pad] / 2.0}]
    if {$from < 1 || $to > 4 || $from >= $to} {
        error "becktile::via_stack: metals $from to $to are not 1 <= from < to <= 4"
    }
    for {set m $from} {$m < $to} {incr m} {
        if {$m > $from} {
            rect m$m [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
        ViaSquare via$m $x $y [dict get $via via$m]
    }
}

# A row of via3 along a strap's overlap with a metal3 bus: X1 to X2 by Y1 to
# Y2, one via every 0.8 um.
proc becktile::via3_row {x1 y1 x2 y2} {
    variable core_rule
    set size [dict get $core_rule via via3]
    set y [expr {($y1 + $y2) / 2.0}]
    set count [expr {max(1, int(($x2 - $x1 - 0.6 - $size) / 0.8) + 1)}]
    set span [expr {($count - 1) * 0.8}]
    set start [expr {($x1 + $x2) / 2.0 - $span / 2.0}]
    for {set k 0} {$k < $count} {incr k} {
        ViaSquare via3 [expr {$start + $k * 0.8}] $y $size
    }
}

# ------------------------------------------------------------------ ports ---

# Box of label NAME in CELL, in the cell's own um. The box is first set far
# from any shape, so a label that is not there leaves it and fails.
proc becktile::label_box {cell name} {
    set current [cellname list self]
    load $cell
    set previous [units]
    units microns
    box values -9999 -9999 -9999 -9999
    findlabel $name
    set values [box values]
    units [lindex $previous 0]
    if {$current ne "" && $current ne "(UNNAMED)"} {
        load $current
    }
    if {[lindex $values 0] == -9999 && [lindex $values 1] == -9999} {
        error "becktile::label_box: no label $name in cell $cell"
    }
    return $values
}

# Bounding box of CELL's contents, in um.
proc becktile::cell_box {cell} {
    set current [cellname list self]
    load $cell
    select top cell
    set previous [units]
    units microns
    set values [box values]
    units [lindex $previous 0]
    if {$current ne "" && $current ne "(UNNAMED)" && $current ne $cell} {
        load $current
    }
    return $values
}

# Point {x y} of label NAME in CELL placed with its origin at DX DY.
proc becktile::label_at {cell name dx dy} {
    lassign [label_box $cell $name] x1 y1
    return [list [snap [expr {$x1 + $dx}]] [snap [expr {$y1 + $dy}]]]
}

# A label on an inner net, with no port.
proc becktile::net_label {name layer x y} {
    box values [num $x]um [num $y]um [num $x]um [num $y]um
    label $name FreeSans 0 0 0 0 c $layer
}
