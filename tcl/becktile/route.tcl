# ---------------------------------------------------------------------------
# route.tcl    rows of pair cells and channel wiring
# ---------------------------------------------------------------------------

namespace eval becktile {

    # pins of nfet_pair and pfet_pair: metal1 columns reaching the top edge,
    # x from the cell's left edge (um)
    variable pair_pins [dict create b 0.5 d1 1.5 g1 2.0 s 2.5 g2 3.0 d2 3.5]
    variable pair_ports {d1 d2 g1 g2 s b}

    # channel wiring (um)
    variable wire [dict create \
        stub        0.30 \
        via1        0.26 \
        via2        0.28 \
        track       0.28 \
        track_pitch 0.42 \
        track_base  0.50 \
        track_top   0.50 \
        riser       0.40 \
        riser_pitch 0.80 \
        cross_offset 0.60]
}

# Bounding box of the selection or of the edit cell, in um.
proc becktile::bbox_um {} {
    set previous [units]
    units microns
    set values [box values]
    units [lindex $previous 0]
    return $values
}

# ------------------------------------------------------------------- rows ---

# Builds cell NAME with a row of pair cells, side by side. Each entry of
# ASSIGNMENTS holds the nets {d1 d2 g1 g2 s b} of one cell. Returns a dict
# with the row's width, height and pins, each pin {net x} at the top edge.
proc becktile::row {name cell assignments} {
    variable pair_pins
    variable pair_ports
    if {[llength $assignments] == 0} {
        error "becktile::row: no cells for row $name"
    }
    load $name
    if {[llength [cellname list children $name]] > 0} {
        error "becktile::row: cell $name already holds instances"
    }
    set x 0.0
    set pins {}
    set index 0
    foreach nets $assignments {
        if {[llength $nets] != [llength $pair_ports]} {
            error "becktile::row: \"$nets\" is not {$pair_ports}"
        }
        place_cell $cell ${cell}_$index $x 0
        lassign [outline $cell] x1 y1 x2 y2
        foreach port $pair_ports net $nets {
            lappend pins [list $net [expr {$x + [dict get $pair_pins $port]}]]
        }
        set x [expr {$x + ($x2 - $x1)}]
        set height [expr {$y2 - $y1}]
        incr index
    }
    return [dict create width $x height $height pins $pins]
}

# Nets of each pair cell for a pattern such as ABBA or ABAB: each two letters
# make one cell, the first letter on its d1/g1 finger. DEVICES maps a letter
# to its {drain gate}; all fingers share SOURCE and BODY. Returns one
# {d1 d2 g1 g2 s b} per cell.
proc becktile::pattern_cells {pattern devices source body} {
    if {![regexp {^[A-Za-z]+$} $pattern] || [string length $pattern] % 2} {
        error "becktile::interdigitate: pattern \"$pattern\" is not an even run of letters"
    }
    if {$source eq "" || $body eq ""} {
        error "becktile::interdigitate: source and body nets are required"
    }
    set cells {}
    foreach {first second} [split $pattern ""] {
        foreach letter [list $first $second] {
            if {![dict exists $devices $letter] || [llength [dict get $devices $letter]] != 2} {
                error "becktile::interdigitate: device $letter has no {drain gate}"
            }
        }
        lassign [dict get $devices $first] drain1 gate1
        lassign [dict get $devices $second] drain2 gate2
        lappend cells [list $drain1 $drain2 $gate1 $gate2 $source $body]
    }
    return $cells
}

# Builds a row of pair cells from a pattern (see pattern_cells), with the
# dummy fingers of each cell at the row's ends. Returns what becktile::row
# returns.
proc becktile::interdigitate {name cell pattern args} {
    set options [dict create -devices {} -source {} -body {}]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "becktile::interdigitate: unknown option $key"
        }
        dict set options $key $value
    }
    set cells [pattern_cells $pattern [dict get $options -devices] \
        [dict get $options -source] [dict get $options -body]]
    return [row $name $cell $cells]
}

# --------------------------------------------------------------- channels ---

# Track order of one channel: nets of PINS that appear in ROUTED, in the
# order of ROUTED.
proc becktile::channel_tracks {pins routed} {
    set present {}
    foreach pin $pins {
        dict set present [lindex $pin 0] 1
    }
    set tracks {}
    foreach net $routed {
        if {[dict exists $present $net]} {
            lappend tracks $net
        }
    }
    return $tracks
}

proc becktile::channel_height {count} {
    variable wire
    return [expr {[dict get $wire track_base] + ($count - 1) * [dict get $wire track_pitch]
        + [dict get $wire track_top]}]
}

proc becktile::track_centre {y k} {
    variable wire
    return [expr {$y + [dict get $wire track_base] + $k * [dict get $wire track_pitch]}]
}

# ------------------------------------------------------------ mirrored ---

# Kind of the matched pair FIRST SECOND in one channel: {half L R} when each
# net keeps to one side of AXIS (L the net on the left), {twist FIRST SECOND}
# when both cross it. The pins of one net must be the mirror image of the
# other's.
proc becktile::PairKind {pins first second axis} {
    set own {}
    set mirrored {}
    set sides [dict create]
    foreach pin $pins {
        lassign $pin net x
        if {$net ni [list $first $second]} {
            continue
        }
        if {abs($x - $axis) < 0.001} {
            error "becktile::mirror_levels: a pin of $net lies on the axis x = $axis"
        }
        dict set sides $net [expr {$x < $axis ? "left" : "right"}] 1
        if {$net eq $first} {
            lappend own [format %.3f $x]
        } else {
            lappend mirrored [format %.3f [expr {2.0 * $axis - $x}]]
        }
    }
    if {[lsort -real $own] ne [lsort -real $mirrored]} {
        error "becktile::mirror_levels: pins of $first and $second are not mirror images about x = $axis"
    }
    if {[dict size [dict get $sides $first]] == 2} {
        return [list twist $first $second]
    }
    if {[dict exists $sides $first left]} {
        return [list half $first $second]
    }
    return [list half $second $first]
}

# Levels of a channel whose pins are mirror images about AXIS, bottom
# first, each {net on the left, net on the right}. SHIELD runs at the bottom
# and the top, and on both sides of every clock of CLOCKS; the other single
# nets run full width above the bottom shield. The pins of SHIELD join the
# bottom level. The PAIRS follow in their order, and an entry "shield" puts
# a shield level between them. A pair whose nets keep to their own sides
# shares one level. A pair whose nets cross the axis takes two levels and
# changes level at the axis, so each net has the other's place on the far
# side; a shield parts two such pairs, so their crossovers keep the metal3
# spacing. The shields above the bottom are named SHIELD:1, SHIELD:2 and so
# on.
proc becktile::mirror_levels {pins routed pairs clocks shield axis} {
    set present [channel_tracks $pins $routed]
    set groups {}
    set paired {}
    foreach pair $pairs {
        if {$pair eq "shield"} {
            lappend groups shield
            continue
        }
        lassign $pair first second
        if {$first in $present && $second in $present} {
            lassign [PairKind $pins $first $second $axis] kind left right
            if {$kind eq "twist"} {
                lappend groups [list [list $left $right] [list $right $left]]
            } else {
                lappend groups [list [list $left $right]]
            }
            lappend paired $first $second
        }
    }

    # the shield net itself runs at the bottom
    set levels [list [list $shield $shield]]
    set count 0
    foreach net $present {
        if {$net ne $shield && $net ni $paired && $net ni $clocks} {
            lappend levels [list $net $net]
        }
    }
    foreach net $present {
        if {$net in $clocks} {
            if {![IsShield [lindex $levels end 0] $shield]} {
                lappend levels [list $shield:[incr count] $shield:$count]
            }
            lappend levels [list $net $net] [list $shield:[incr count] $shield:$count]
        }
    }
    set twisted 0
    foreach group $groups {
        set twist [expr {[llength $group] == 2}]
        if {$group eq "shield" || ($twist && $twisted)} {
            if {![IsShield [lindex $levels end 0] $shield]} {
                lappend levels [list $shield:[incr count] $shield:$count]
            }
        }
        if {$group ne "shield"} {
            lappend levels {*}$group
        }
        set twisted $twist
    }
    if {![IsShield [lindex $levels end 0] $shield]} {
        lappend levels [list $shield:[incr count] $shield:$count]
    }
    return $levels
}

proc becktile::IsShield {net shield} {
    return [expr {$net eq $shield || [string match $shield:* $net]}]
}

# The x of each pin of NET on SIDE of AXIS (left, right or both), with a
# metal1 stub from the row's top edge Y up to the track at TY and a via1.
proc becktile::PinStubs {y ty pins net side axis} {
    variable wire
    set half_stub [expr {[dict get $wire stub] / 2.0}]
    set half_via  [expr {[dict get $wire via1] / 2.0}]
    set xs {}
    foreach pin $pins {
        lassign $pin pin_net x
        if {$pin_net ne $net || ($side eq "left" && $x > $axis) || ($side eq "right" && $x < $axis)} {
            continue
        }
        lappend xs $x
        rect m1 [expr {$x - $half_stub}] [expr {$y - 0.1}] [expr {$x + $half_stub}] \
            [expr {$ty + $half_via + 0.04}]
        rect via1 [expr {$x - $half_via}] [expr {$ty - $half_via}] [expr {$x + $half_via}] \
            [expr {$ty + $half_via}]
    }
    return $xs
}

# A metal2 track at TY over XS, 0.2 um past the outermost.
proc becktile::Track {net xs ty} {
    variable wire
    if {[llength $xs] == 0} {
        error "becktile::mirror_channel: net $net has a track and nothing to join"
    }
    set half_track [expr {[dict get $wire track] / 2.0}]
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - $half_track}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ty + $half_track}]
}

# Crossover at AXIS of a twisted pair on the levels at LOW and HIGH: FIRST
# climbs from LOW on the left to HIGH on the right over a metal3 bridge,
# SECOND drops from HIGH to LOW in metal2 on the axis.
proc becktile::Crossover {axis low high} {
    variable wire
    set offset     [dict get $wire cross_offset]
    set half_riser [expr {[dict get $wire riser] / 2.0}]
    set half_track [expr {[dict get $wire track] / 2.0}]
    set half_via   [expr {[dict get $wire via2] / 2.0}]
    set x1 [expr {$axis - $offset}]
    set x2 [expr {$axis + $offset}]
    rect m3 [expr {$x1 - $half_riser}] [expr {$low - $half_riser}] [expr {$x1 + $half_riser}] \
        [expr {$high + $half_riser}]
    rect m3 [expr {$x1 - $half_riser}] [expr {$high - $half_riser}] [expr {$x2 + $half_riser}] \
        [expr {$high + $half_riser}]
    foreach {x y} [list $x1 $low $x2 $high] {
        rect via2 [expr {$x - $half_via}] [expr {$y - $half_via}] [expr {$x + $half_via}] \
            [expr {$y + $half_via}]
    }
    rect m2 [expr {$axis - $half_track}] [expr {$low - $half_track}] [expr {$axis + $half_track}] \
        [expr {$high + $half_track}]
}

# Wires one mirrored channel (LEVELS from becktile::mirror_levels) above a
# row whose top edge is at Y. Each piece runs over its pins on its side of
# AXIS and on to the x in ENDS(net) on that side (a riser or a ring side).
# Returns a dict net -> side -> track centre y.
proc becktile::mirror_channel {y pins levels ends axis} {
    variable wire
    set offset [dict get $wire cross_offset]
    set centres [dict create]
    set k 0
    foreach level $levels {
        lassign $level left right
        set ty [track_centre $y $k]
        if {$left eq $right} {
            set xs [PinStubs $y $ty $pins $left both $axis]
            if {[dict exists $ends $left]} {
                lappend xs {*}[dict get $ends $left]
            }
            Track $left $xs $ty
            dict set centres $left left $ty
            dict set centres $left right $ty
            incr k
            continue
        }

        # twisted pairs: the lower level leads, the upper follows
        set lower [expr {[lindex $levels [expr {$k + 1}]] eq [list $right $left]}]
        set upper [expr {$k > 0 && [lindex $levels [expr {$k - 1}]] eq [list $right $left]}]
        foreach net [list $left $right] side {left right} sign {-1 1} {
            set xs [PinStubs $y $ty $pins $net $side $axis]
            foreach x $xs {
                if {($lower || $upper) && abs($x - $axis) < $offset + 0.4} {
                    error "becktile::mirror_channel: a pin of $net at x = $x is too near the\
                        crossover at x = $axis"
                }
            }
            if {[dict exists $ends $net]} {
                foreach x [dict get $ends $net] {
                    if {($side eq "left") == ($x < $axis)} {
                        lappend xs $x
                    }
                }
            }
            if {($lower && $side eq "left") || ($upper && $side eq "right")} {
                lappend xs [expr {$axis + $sign * $offset}]
            } elseif {$lower || $upper} {
                lappend xs $axis
            }
            Track $net $xs $ty
            dict set centres $net $side $ty
        }
        if {$lower} {
            Crossover $axis $ty [track_centre $y [expr {$k + 1}]]
        }
        incr k
    }
    return $centres
}

# Vertical metal3 riser whose left edge is X, with a via2 onto each track
# centre in YS. Returns the riser's top y.
proc becktile::riser {x ys} {
    variable wire
    set width [dict get $wire riser]
    set half_via [expr {[dict get $wire via2] / 2.0}]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    rect m3 $x $y1 [expr {$x + $width}] $y2
    foreach y $ys {
        rect via2 [expr {$x + 0.06}] [expr {$y - $half_via}] [expr {$x + $width - 0.06}] \
            [expr {$y + $half_via}]
    }
    return $y2
}

# via1 from a track down onto a ring's metal1 at x
proc becktile::ring_tap {x y} {
    variable wire
    set half [expr {[dict get $wire via1] / 2.0}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
