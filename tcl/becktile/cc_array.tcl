# ---------------------------------------------------------------------------
# cc_array.tcl    common-centroid capacitor array
# ---------------------------------------------------------------------------

namespace eval becktile {

    # leaf geometry of cap_unit and cap_dummy (um)
    variable leaf [dict create \
        size        6.68 \
        stub        0.40 \
        jog         {0.52 0.78} \
        tab_via     {0.97 1.23} \
        pad_top     1.30]

    # array rules (um)
    # The channel between rows is 1.20 um of metal3 shield with a 0.40 um
    # trunk in its middle, so a dummy's stub tip stays 0.40 um from it.
    variable rule [dict create \
        channel     1.20 \
        trunk       0.40 \
        ring        2.00 \
        ring_right  2.40 \
        spine       {0.90 1.70} \
        track       0.28 \
        track_pitch 0.44 \
        bus         0.40 \
        bus_pitch   0.80 \
        gap         0.40 \
        join_pitch  0.44]
}

# ----------------------------------------------------------------- layout ---

# Returns a dict: rows, cols, pitch, placement and tracks
# (the largest number of bottom-plate tracks on one side of a row).
proc becktile::cc_array {name weights args} {
    variable leaf
    variable rule

    set options [dict create -nets {} -unit cap_unit -dummy cap_dummy]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "becktile::cc_array: unknown option $key"
        }
        dict set options $key $value
    }
    set nets [dict get $options -nets]
    if {$nets eq ""} {
        for {set bit 0} {$bit < [llength $weights]} {incr bit} {
            lappend nets b$bit
        }
    }
    if {[llength $nets] != [llength $weights]} {
        error "becktile::cc_array: [llength $nets] net names for [llength $weights] weights"
    }
    if {[llength [lsort -unique $nets]] != [llength $nets]} {
        error "becktile::cc_array: net names repeat"
    }
    foreach reserved {top VSS} {
        if {$reserved in $nets} {
            error "becktile::cc_array: $reserved is not a bottom-plate net name"
        }
    }

    lassign [grid $weights] rows cols
    set placement [place $weights $rows $cols]
    check_centroids $placement $rows $cols

    set size    [dict get $leaf size]
    set stub    [dict get $leaf stub]
    set channel [dict get $rule channel]
    set trunk   [dict get $rule trunk]
    set ring    [dict get $rule ring]
    set ringr   [dict get $rule ring_right]
    set gap     [dict get $rule gap]
    set pitch   [expr {$size + $channel}]

    # site map, ring sites included
    set site [dict create]
    foreach entry $placement {
        lassign $entry row col bit
        dict set site [expr {$row + 1}],[expr {$col + 1}] $bit
    }
    set last_row [expr {$rows + 1}]
    set last_col [expr {$cols + 1}]
    set x_end    [expr {$last_col * $pitch + $size}]
    set y_top    [expr {$last_row * $pitch + $size}]

    load $name
    if {[llength [cellname list children $name]] > 0} {
        error "becktile::cc_array: cell $name already holds instances"
    }

    # units and dummies
    for {set j 0} {$j <= $last_row} {incr j} {
        for {set i 0} {$i <= $last_col} {incr i} {
            set x [expr {$i * $pitch}]
            set y [expr {$j * $pitch}]
            if {[dict exists $site $j,$i]} {
                place_cell [dict get $options -unit] u_${j}_$i $x $y
            } else {
                place_cell [dict get $options -dummy] d_${j}_$i $x $y
            }
        }
    }

    # shield ring and row channels
    rect m3 [expr {-$ring}] [expr {-$ring}] [expr {$x_end + $ringr}] 0
    rect m3 [expr {-$ring}] $y_top [expr {$x_end + $ringr}] [expr {$y_top + $ring}]
    rect m3 [expr {-$ring}] 0 0 $y_top
    rect m3 $x_end 0 [expr {$x_end + $ringr}] $y_top
    for {set j 0} {$j < $last_row} {incr j} {
        set y [expr {$j * $pitch + $size}]
        rect m3 0 $y $x_end [expr {$y + $channel}]
    }

    # top-plate trunks, links and spine
    lassign [dict get $rule spine] spine_x1 spine_x2
    set spine_x1 [expr {$x_end + $spine_x1}]
    set spine_x2 [expr {$x_end + $spine_x2}]
    set half     [expr {($channel - $trunk) / 2.0}]
    for {set j 0} {$j < $last_row} {incr j} {
        set y1 [expr {$j * $pitch + $size + $half}]
        rect m4 [expr {$pitch + $size / 2.0 - $stub / 2.0}] $y1 $spine_x2 [expr {$y1 + $trunk}]
    }
    dict for {key bit} $site {
        lassign [split $key ,] j i
        set x1 [expr {$i * $pitch + ($size - $stub) / 2.0}]
        set x2 [expr {$x1 + $stub}]
        set y  [expr {$j * $pitch}]
        rect m4 $x1 [expr {$y + $size}] $x2 [expr {$y + $size + $half + $trunk / 2.0}]
        rect m4 $x1 [expr {$y - $half - $trunk / 2.0}] $x2 $y
    }
    set spine_y1 [expr {$size + $half}]
    set spine_y2 [expr {$y_top + $ring}]
    rect m4 $spine_x1 $spine_y1 $spine_x2 $spine_y2

    # exit of the top net
    exit_cell ${name}_exit [expr {$spine_x2 - $spine_x1}] $gap
    load $name
    place_cell ${name}_exit exit $spine_x1 $spine_y2
    set land_y1 [expr {$spine_y2 + $gap}]
    set land_y2 [expr {$spine_y2 + $gap + 0.9}]
    rect m3 $spine_x1 $land_y1 $spine_x2 $land_y2
    rect m4 $spine_x1 $spine_y2 $spine_x2 $land_y2

    # ring dummies to VSS through their outer stubs
    set lip [expr {$stub / 2.0}]
    for {set i 0} {$i <= $last_col} {incr i} {
        set cx [expr {$i * $pitch + $size / 2.0}]
        ring_via [expr {$cx - $lip}] -0.5 [expr {$cx + $lip}] 0
        ring_via [expr {$cx - $lip}] $y_top [expr {$cx + $lip}] [expr {$y_top + 0.5}]
    }
    for {set j 1} {$j < $last_row} {incr j} {
        set cy [expr {$j * $pitch + $size / 2.0}]
        ring_via -0.5 [expr {$cy - $lip}] 0 [expr {$cy + $lip}]
        ring_via $x_end [expr {$cy - $lip}] [expr {$x_end + 0.5}] [expr {$cy + $lip}]
    }

    # bottom-plate tracks, one per net and side in each row
    set groups [concat $nets VSS]
    set track_count 0
    set tracks [dict create]
    set middle [expr {($cols + 1) / 2}]
    for {set j 1} {$j < $last_row} {incr j} {
        foreach side {left right} {
            set present {}
            for {set i 1} {$i < $last_col} {incr i} {
                if {($side eq "left") != ($i <= $middle)} {
                    continue
                }
                if {[dict exists $site $j,$i]} {
                    set group [lindex $nets [dict get $site $j,$i]]
                } else {
                    set group VSS
                }
                dict lappend present $group $i
            }
            set order {}
            foreach group $groups {
                if {[dict exists $present $group]} {
                    lappend order $group
                }
            }
            if {[llength $order] > $track_count} {
                set track_count [llength $order]
            }
            foreach group $order {
                dict set tracks $j,$side,$group [dict get $present $group]
            }
            dict set tracks $j,$side,order $order
        }
    }
    set track_room [expr {int(floor(($size - 0.14 - [track_y 0]) / [dict get $rule track_pitch])) + 1}]
    if {$track_count > $track_room} {
        error "becktile::cc_array: $track_count bottom-plate tracks on one side of a row, room for $track_room"
    }

    # buses and joins
    set bus       [dict get $rule bus]
    set bus_pitch [dict get $rule bus_pitch]
    set join_pitch [dict get $rule join_pitch]
    set bus_index [dict create left 0 right 0]
    set bus_x [dict create]
    foreach group $nets {
        foreach side {left right} {
            set used 0
            for {set j 1} {$j < $last_row} {incr j} {
                if {[dict exists $tracks $j,$side,$group]} {
                    set used 1
                }
            }
            if {!$used} {
                continue
            }
            set k [dict get $bus_index $side]
            dict incr bus_index $side
            if {$side eq "left"} {
                set x2 [expr {-$ring - $gap - $k * $bus_pitch}]
                dict set bus_x $group,left [list [expr {$x2 - $bus}] $x2]
            } else {
                set x1 [expr {$x_end + $ringr + $gap + $k * $bus_pitch}]
                dict set bus_x $group,right [list $x1 [expr {$x1 + $bus}]]
            }
        }
    }

    set index 1
    set bit 0
    foreach group $nets {
        set join_y [expr {-$ring - $gap - 0.14 - $bit * $join_pitch}]
        set top_y $join_y
        foreach side {left right} {
            if {![dict exists $bus_x $group,$side]} {
                continue
            }
            lassign [dict get $bus_x $group,$side] bx1 bx2
            for {set j 1} {$j < $last_row} {incr j} {
                if {[dict exists $tracks $j,$side,$group]} {
                    set ty [expr {$j * $pitch + [track_y [lsearch [dict get $tracks $j,$side,order] $group]]}]
                    if {$ty > $top_y} {
                        set top_y $ty
                    }
                }
            }
            rect m3 $bx1 [expr {$join_y - 0.6}] $bx2 [expr {$top_y + 0.2}]
        }
        if {[dict exists $bus_x $group,left] && [dict exists $bus_x $group,right]} {
            set jx1 [lindex [dict get $bus_x $group,left] 0]
            set jx2 [lindex [dict get $bus_x $group,right] 1]
            rect m2 $jx1 [expr {$join_y - 0.14}] $jx2 [expr {$join_y + 0.14}]
            bus_via $jx1 $join_y
            bus_via [expr {$jx2 - $bus}] $join_y
        }
        if {[dict exists $bus_x $group,left]} {
            set pin_x [expr {[lindex [dict get $bus_x $group,left] 0] + $bus / 2.0}]
        } else {
            set pin_x [expr {[lindex [dict get $bus_x $group,right] 0] + $bus / 2.0}]
        }
        pin $group m3 $pin_x [expr {$join_y - 0.4}] $index
        incr index
        incr bit
    }

    # tracks and jogs
    lassign [dict get $leaf jog] jog_x1 jog_x2
    lassign [dict get $leaf tab_via] tab_y1 tab_y2
    for {set j 1} {$j < $last_row} {incr j} {
        foreach side {left right} {
            set k 0
            foreach group [dict get $tracks $j,$side,order] {
                set ty [expr {$j * $pitch + [track_y $k]}]
                set columns [dict get $tracks $j,$side,$group]
                if {$group eq "VSS"} {
                    if {$side eq "left"} {
                        set end_x [expr {-$ring + 0.3}]
                        bus_via $end_x $ty
                    } else {
                        set end_x [expr {$x_end + $ringr - 0.7}]
                        bus_via $end_x $ty
                        set end_x [expr {$end_x + $bus}]
                    }
                } else {
                    lassign [dict get $bus_x $group,$side] bx1 bx2
                    if {$side eq "left"} {
                        set end_x $bx1
                        bus_via $bx1 $ty
                    } else {
                        set end_x $bx2
                        bus_via $bx1 $ty
                    }
                }
                if {$side eq "left"} {
                    set far [expr {[tcl::mathfunc::max {*}$columns] * $pitch + $jog_x2 + 0.07}]
                    rect m2 $end_x [expr {$ty - 0.14}] $far [expr {$ty + 0.14}]
                } else {
                    set far [expr {[tcl::mathfunc::min {*}$columns] * $pitch + $jog_x1 - 0.07}]
                    rect m2 $far [expr {$ty - 0.14}] $end_x [expr {$ty + 0.14}]
                }
                foreach i $columns {
                    set x [expr {$i * $pitch}]
                    set y [expr {$j * $pitch}]
                    rect via1 [expr {$x + $jog_x1}] [expr {$y + $tab_y1}] [expr {$x + $jog_x2}] [expr {$y + $tab_y2}]
                    rect m1 [expr {$x + $jog_x1}] [expr {$y + $tab_y1 - 0.03}] [expr {$x + $jog_x2}] [expr {$ty + 0.16}]
                    rect via1 [expr {$x + $jog_x1}] [expr {$ty - 0.13}] [expr {$x + $jog_x2}] [expr {$ty + 0.13}]
                }
                incr k
            }
        }
    }

    # ports
    pin top m3 [expr {($spine_x1 + $spine_x2) / 2.0}] [expr {($land_y1 + $land_y2) / 2.0}] $index
    incr index
    pin VSS m3 [expr {-$ring / 2.0}] [expr {-$ring / 2.0}] $index

    return [dict create rows $rows cols $cols pitch $pitch placement $placement \
        tracks $track_count]
}

# Centre of track k above a row's lower edge.
proc becktile::track_y {k} {
    variable leaf
    variable rule
    set base [expr {[dict get $leaf pad_top] + 0.14 + [dict get $rule track] / 2.0}]
    return [expr {$base + $k * [dict get $rule track_pitch]}]
}

# via2 from a 0.28 um track onto a 0.40 um metal3 bus whose left edge is x
proc becktile::bus_via {x y} {
    rect via2 [expr {$x + 0.05}] [expr {$y - 0.14}] [expr {$x + 0.35}] [expr {$y + 0.14}]
}

# stub extension with a via3 at its middle onto the shield ring
proc becktile::ring_via {x1 y1 x2 y2} {
    rect m4 $x1 $y1 $x2 $y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    rect via3 [expr {$cx - 0.18}] [expr {$cy - 0.18}] [expr {$cx + 0.18}] [expr {$cy + 0.18}]
}

# One via3 from the spine down to a metal3 landing, beyond the shield ring.
# This is the only top-net metal4 with no shield under it.
proc becktile::exit_cell {name width gap} {
    load $name
    rect m4 0 0 $width [expr {$gap + 0.9}]
    rect m3 0 $gap $width [expr {$gap + 0.9}]
    set middle [expr {$width / 2.0}]
    rect via3 [expr {$middle - 0.2}] [expr {$gap + 0.25}] [expr {$middle + 0.2}] [expr {$gap + 0.65}]
}
