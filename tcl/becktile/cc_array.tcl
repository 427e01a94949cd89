# ---------------------------------------------------------------------------
# cc_array.tcl    common-centroid capacitor array
# ---------------------------------------------------------------------------

namespace eval becktile {

    # leaf geometry of cap_unit and cap_dummy (um)
    # Each side carries one stub, centred, whose first "neck" um from the
    # MiM plate lie where capm.11 keeps every unrelated metal3 away, so no
    # shield reaches under them. The plate is "size" less two necks.
    variable leaf [dict create \
        size        4.68 \
        neck        1.34 \
        stub        0.40 \
        jog         {0.52 0.78} \
        tab_via     {0.97 1.23}]

    # array rules (um)
    # The channel between two rows is metal3 shield with a 0.40 um trunk in
    # its middle and, under the shield, the metal2 tracks of the row above.
    # It is at least "channel" high, so a dummy's stub tip stays 0.40 um
    # from the trunk; the column gap between units is "gap_x".
    variable rule [dict create \
        channel     1.20 \
        gap_x       1.20 \
        trunk       0.40 \
        ring        2.00 \
        ring_right  2.40 \
        spine       {0.90 1.70} \
        track       0.28 \
        track_pitch 0.44 \
        track_edge  0.30 \
        bus         0.40 \
        bus_pitch   0.80 \
        gap         0.40 \
        join_pitch  0.44]
}

# ----------------------------------------------------------------- layout ---

# Returns a dict: rows, cols, pitch {x y}, placement and tracks (the
# largest number of bottom-plate tracks on one side of a row).
proc becktile::cc_array {name weights args} {
    set options [ArrayOptions $args]
    set nets [ArrayNets $weights [dict get $options -nets]]
    set frame [ArrayFrame $weights $nets]
    set tracks [AssignTracks $frame]
    set frame [ArrayPitch $frame [dict get $tracks count]]

    load $name
    if {[llength [cellname list children $name]] > 0} {
        error "becktile::cc_array: cell $name already holds instances"
    }
    PlaceSites $frame [dict get $options -unit] [dict get $options -dummy]
    PaintShield $frame
    PaintTrunks $frame
    PaintStubs $frame
    set land [PaintExit $frame $name]
    TieDummies $frame

    set buses [BusColumns $frame $tracks]
    set index [PaintBuses $frame $tracks $buses]
    PaintTracks $frame $tracks $buses
    PaintPorts $frame $land $index

    return [dict create rows [dict get $frame rows] cols [dict get $frame cols] \
        pitch [list [dict get $frame pitch_x] [dict get $frame pitch_y]] \
        placement [dict get $frame placement] tracks [dict get $tracks count]]
}

# ---------------------------------------------------------------- options ---

proc becktile::ArrayOptions {arguments} {
    set options [dict create -nets {} -unit cap_unit -dummy cap_dummy]
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "becktile::cc_array: unknown option $key"
        }
        dict set options $key $value
    }
    return $options
}

# Bottom-plate net names, b0 b1 ... when none are given.
proc becktile::ArrayNets {weights nets} {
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
    return $nets
}

# Placement and outline of the array. Sites are numbered with the dummy
# ring included, so unit sites run from 1 to rows and 1 to cols.
proc becktile::ArrayFrame {weights nets} {
    variable leaf
    variable rule

    lassign [grid $weights] rows cols
    set placement [place $weights $rows $cols]
    check_centroids $placement $rows $cols

    set site [dict create]
    foreach entry $placement {
        lassign $entry row col bit
        dict set site [expr {$row + 1}],[expr {$col + 1}] $bit
    }
    return [dict create rows $rows cols $cols placement $placement site $site \
        nets $nets last_row [expr {$rows + 1}] last_col [expr {$cols + 1}]]
}

# Channel height for COUNT tracks, and the pitches and outline that follow.
proc becktile::ArrayPitch {frame count} {
    variable leaf
    variable rule
    set size    [dict get $leaf size]
    set edge    [dict get $rule track_edge]
    set needed  [expr {2 * $edge + ($count - 1) * [dict get $rule track_pitch]}]
    set channel [expr {max([dict get $rule channel], $needed)}]
    set pitch_x [expr {$size + [dict get $rule gap_x]}]
    set pitch_y [expr {$size + $channel}]
    dict set frame channel $channel
    dict set frame pitch_x $pitch_x
    dict set frame pitch_y $pitch_y
    dict set frame x_end [expr {[dict get $frame last_col] * $pitch_x + $size}]
    dict set frame y_top [expr {[dict get $frame last_row] * $pitch_y + $size}]
    return $frame
}

# ------------------------------------------------------------------ sites ---

proc becktile::PlaceSites {frame unit dummy} {
    dict with frame {}
    for {set j 0} {$j <= $last_row} {incr j} {
        for {set i 0} {$i <= $last_col} {incr i} {
            set x [expr {$i * $pitch_x}]
            set y [expr {$j * $pitch_y}]
            if {[dict exists $site $j,$i]} {
                place_cell $unit u_${j}_$i $x $y
            } else {
                place_cell $dummy d_${j}_$i $x $y
            }
        }
    }
}

# ----------------------------------------------------------------- shield ---

# Metal3 ring around the array and one channel between each two rows.
proc becktile::PaintShield {frame} {
    variable leaf
    variable rule
    dict with frame {}
    set size    [dict get $leaf size]
    set ring    [dict get $rule ring]
    set ringr   [dict get $rule ring_right]

    rect m3 [expr {-$ring}] [expr {-$ring}] [expr {$x_end + $ringr}] 0
    rect m3 [expr {-$ring}] $y_top [expr {$x_end + $ringr}] [expr {$y_top + $ring}]
    rect m3 [expr {-$ring}] 0 0 $y_top
    rect m3 $x_end 0 [expr {$x_end + $ringr}] $y_top
    for {set j 0} {$j < $last_row} {incr j} {
        set y [expr {$j * $pitch_y + $size}]
        rect m3 0 $y $x_end [expr {$y + $channel}]
    }
}

# ------------------------------------------------------------- top plate ---

# Spine x range, right of the array over the shield ring.
proc becktile::SpineX {frame} {
    variable rule
    lassign [dict get $rule spine] x1 x2
    set x_end [dict get $frame x_end]
    return [list [expr {$x_end + $x1}] [expr {$x_end + $x2}]]
}

# Gap between a row's top edge and the trunk in the channel above it.
proc becktile::TrunkGap {frame} {
    variable rule
    return [expr {([dict get $frame channel] - [dict get $rule trunk]) / 2.0}]
}

# Metal4 trunk in the middle of each channel, and the spine joining them.
proc becktile::PaintTrunks {frame} {
    variable leaf
    variable rule
    dict with frame {}
    set size  [dict get $leaf size]
    set stub  [dict get $leaf stub]
    set trunk [dict get $rule trunk]
    set half  [TrunkGap $frame]
    lassign [SpineX $frame] spine_x1 spine_x2

    for {set j 0} {$j < $last_row} {incr j} {
        set y1 [expr {$j * $pitch_y + $size + $half}]
        rect m4 [expr {$pitch_x + $size / 2.0 - $stub / 2.0}] $y1 $spine_x2 [expr {$y1 + $trunk}]
    }
    set spine_y1 [expr {$size + $half}]
    set spine_y2 [expr {$y_top + [dict get $rule ring]}]
    rect m4 $spine_x1 $spine_y1 $spine_x2 $spine_y2
}

# Each unit's upper and lower stub continued to the trunk beside it.
proc becktile::PaintStubs {frame} {
    variable leaf
    variable rule
    dict with frame {}
    set size  [dict get $leaf size]
    set stub  [dict get $leaf stub]
    set trunk [dict get $rule trunk]
    set half  [TrunkGap $frame]

    dict for {key bit} $site {
        lassign [split $key ,] j i
        set x1 [expr {$i * $pitch_x + ($size - $stub) / 2.0}]
        set x2 [expr {$x1 + $stub}]
        set y  [expr {$j * $pitch_y}]
        rect m4 $x1 [expr {$y + $size}] $x2 [expr {$y + $size + $half + $trunk / 2.0}]
        rect m4 $x1 [expr {$y - $half - $trunk / 2.0}] $x2 $y
    }
}

# Exit cell above the spine and its metal3 landing, where the top net
# leaves the array. Returns the landing's {y1 y2}.
proc becktile::PaintExit {frame name} {
    variable rule
    set gap [dict get $rule gap]
    lassign [SpineX $frame] spine_x1 spine_x2
    set spine_y2 [expr {[dict get $frame y_top] + [dict get $rule ring]}]

    exit_cell ${name}_exit [expr {$spine_x2 - $spine_x1}] $gap
    load $name
    place_cell ${name}_exit exit $spine_x1 $spine_y2
    set land_y1 [expr {$spine_y2 + $gap}]
    set land_y2 [expr {$spine_y2 + $gap + 0.9}]
    rect m3 $spine_x1 $land_y1 $spine_x2 $land_y2
    rect m4 $spine_x1 $spine_y2 $spine_x2 $land_y2
    return [list $land_y1 $land_y2]
}

# Ring dummies to VSS through their outer stubs.
proc becktile::TieDummies {frame} {
    variable leaf
    dict with frame {}
    set size [dict get $leaf size]
    set lip  [expr {[dict get $leaf stub] / 2.0}]

    for {set i 0} {$i <= $last_col} {incr i} {
        set cx [expr {$i * $pitch_x + $size / 2.0}]
        ring_via [expr {$cx - $lip}] -0.5 [expr {$cx + $lip}] 0
        ring_via [expr {$cx - $lip}] $y_top [expr {$cx + $lip}] [expr {$y_top + 0.5}]
    }
    for {set j 1} {$j < $last_row} {incr j} {
        set cy [expr {$j * $pitch_y + $size / 2.0}]
        ring_via -0.5 [expr {$cy - $lip}] 0 [expr {$cy + $lip}]
        ring_via $x_end [expr {$cy - $lip}] [expr {$x_end + 0.5}] [expr {$cy + $lip}]
    }
}

# ----------------------------------------------------------- bottom plate ---

# One metal2 track per net and side for each row, in the channel below it:
# the left side holds the columns up to the middle. Returns a dict with
# "count" (the most tracks on one side of a row), "J,SIDE,order" (the nets
# in track order) and "J,SIDE,NET" (the columns of NET).
proc becktile::AssignTracks {frame} {
    dict with frame {}
    set groups [concat $nets VSS]
    set middle [expr {($cols + 1) / 2}]
    set tracks [dict create count 0]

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
                    dict set tracks $j,$side,$group [dict get $present $group]
                }
            }
            if {[llength $order] > [dict get $tracks count]} {
                dict set tracks count [llength $order]
            }
            dict set tracks $j,$side,order $order
        }
    }
    return $tracks
}

# Metal3 bus columns outside the shield ring, one per net and side that has
# tracks. Returns a dict "NET,SIDE" -> {x1 x2}.
proc becktile::BusColumns {frame tracks} {
    variable rule
    dict with frame {}
    set bus       [dict get $rule bus]
    set bus_pitch [dict get $rule bus_pitch]
    set ring      [dict get $rule ring]
    set gap       [dict get $rule gap]
    set outer     [expr {$x_end + [dict get $rule ring_right]}]
    set count     [dict create left 0 right 0]
    set columns   [dict create]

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
            set k [dict get $count $side]
            dict incr count $side
            if {$side eq "left"} {
                set x2 [expr {-$ring - $gap - $k * $bus_pitch}]
                dict set columns $group,left [list [expr {$x2 - $bus}] $x2]
            } else {
                set x1 [expr {$outer + $gap + $k * $bus_pitch}]
                dict set columns $group,right [list $x1 [expr {$x1 + $bus}]]
            }
        }
    }
    return $columns
}

# Buses, the metal2 join under the array between a net's two buses, and
# the net's pin. Returns the next free port index.
proc becktile::PaintBuses {frame tracks buses} {
    variable rule
    dict with frame {}
    set bus        [dict get $rule bus]
    set ring       [dict get $rule ring]
    set gap        [dict get $rule gap]
    set join_pitch [dict get $rule join_pitch]

    set index 1
    set bit 0
    foreach group $nets {
        set join_y [expr {-$ring - $gap - 0.14 - $bit * $join_pitch}]
        set top_y $join_y
        foreach side {left right} {
            if {![dict exists $buses $group,$side]} {
                continue
            }
            lassign [dict get $buses $group,$side] bx1 bx2
            for {set j 1} {$j < $last_row} {incr j} {
                if {[dict exists $tracks $j,$side,$group]} {
                    set k [lsearch [dict get $tracks $j,$side,order] $group]
                    set ty [expr {$j * $pitch_y + [track_y $k]}]
                    if {$ty > $top_y} {
                        set top_y $ty
                    }
                }
            }
            rect m3 $bx1 [expr {$join_y - 0.6}] $bx2 [expr {$top_y + 0.2}]
        }
        if {[dict exists $buses $group,left] && [dict exists $buses $group,right]} {
            set jx1 [lindex [dict get $buses $group,left] 0]
            set jx2 [lindex [dict get $buses $group,right] 1]
            rect m2 $jx1 [expr {$join_y - 0.14}] $jx2 [expr {$join_y + 0.14}]
            bus_via $jx1 $join_y
            bus_via [expr {$jx2 - $bus}] $join_y
        }
        if {[dict exists $buses $group,left]} {
            set pin_x [expr {[lindex [dict get $buses $group,left] 0] + $bus / 2.0}]
        } else {
            set pin_x [expr {[lindex [dict get $buses $group,right] 0] + $bus / 2.0}]
        }
        pin $group m3 $pin_x [expr {$join_y - 0.4}] $index
        incr index
        incr bit
    }
    return $index
}

# Track ends: a bit net's track stops on its bus, a VSS track on the
# shield ring.
proc becktile::TrackEnd {frame buses group side y} {
    variable rule
    set ring  [dict get $rule ring]
    set x_end [dict get $frame x_end]
    if {$group eq "VSS"} {
        if {$side eq "left"} {
            set end_x [expr {-$ring + 0.3}]
            bus_via $end_x $y
        } else {
            set end_x [expr {$x_end + [dict get $rule ring_right] - 0.7}]
            bus_via $end_x $y
            set end_x [expr {$end_x + [dict get $rule bus]}]
        }
    } else {
        lassign [dict get $buses $group,$side] bx1 bx2
        bus_via $bx1 $y
        set end_x [expr {$side eq "left" ? $bx1 : $bx2}]
    }
    return $end_x
}

# Metal2 tracks from the bus to the farthest unit, with a metal1 jog from
# each unit's tab down to its track.
proc becktile::PaintTracks {frame tracks buses} {
    variable leaf
    dict with frame {}
    lassign [dict get $leaf jog] jog_x1 jog_x2
    for {set j 1} {$j < $last_row} {incr j} {
        foreach side {left right} {
            set k 0
            foreach group [dict get $tracks $j,$side,order] {
                set ty [expr {$j * $pitch_y + [track_y $k]}]
                set columns [dict get $tracks $j,$side,$group]
                set end_x [TrackEnd $frame $buses $group $side $ty]
                if {$side eq "left"} {
                    set far [expr {[tcl::mathfunc::max {*}$columns] * $pitch_x + $jog_x2 + 0.07}]
                    rect m2 $end_x [expr {$ty - 0.14}] $far [expr {$ty + 0.14}]
                } else {
                    set far [expr {[tcl::mathfunc::min {*}$columns] * $pitch_x + $jog_x1 - 0.07}]
                    rect m2 $far [expr {$ty - 0.14}] $end_x [expr {$ty + 0.14}]
                }
                foreach i $columns {
                    PaintJog [expr {$i * $pitch_x}] [expr {$j * $pitch_y}] $ty
                }
                incr k
            }
        }
    }
}

# Jog of the unit whose lower-left corner is X Y to the track centred at TY,
# below the unit. It runs beside the tab, clear of the lower stub's neck.
proc becktile::PaintJog {x y ty} {
    variable leaf
    lassign [dict get $leaf jog] jog_x1 jog_x2
    lassign [dict get $leaf tab_via] tab_y1 tab_y2
    rect via1 [expr {$x + $jog_x1}] [expr {$y + $tab_y1}] [expr {$x + $jog_x2}] [expr {$y + $tab_y2}]
    rect m1 [expr {$x + $jog_x1}] [expr {$ty - 0.16}] [expr {$x + $jog_x2}] [expr {$y + $tab_y2 + 0.03}]
    rect via1 [expr {$x + $jog_x1}] [expr {$ty - 0.13}] [expr {$x + $jog_x2}] [expr {$ty + 0.13}]
}

# ------------------------------------------------------------------ ports ---

proc becktile::PaintPorts {frame land index} {
    variable rule
    lassign [SpineX $frame] spine_x1 spine_x2
    lassign $land land_y1 land_y2
    set ring [dict get $rule ring]
    pin top m3 [expr {($spine_x1 + $spine_x2) / 2.0}] [expr {($land_y1 + $land_y2) / 2.0}] $index
    pin VSS m3 [expr {-$ring / 2.0}] [expr {-$ring / 2.0}] [expr {$index + 1}]
}

# ---------------------------------------------------------------- helpers ---

# Centre of track k of a row, below the row's lower edge in the channel.
proc becktile::track_y {k} {
    variable rule
    return [expr {-[dict get $rule track_edge] - $k * [dict get $rule track_pitch]}]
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
# Apart from the stub necks, this cell's metal4 is the only top-net metal4
# with no shield under it, and the shield check exempts it by the cell's
# name.
proc becktile::exit_cell {name width gap} {
    load $name
    rect m4 0 0 $width [expr {$gap + 0.9}]
    rect m3 0 $gap $width [expr {$gap + 0.9}]
    set middle [expr {$width / 2.0}]
    rect via3 [expr {$middle - 0.2}] [expr {$gap + 0.25}] [expr {$middle + 0.2}] [expr {$gap + 0.65}]
}
