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
        track       0.28 \
        track_pitch 0.42 \
        track_base  0.50 \
        track_top   0.50 \
        riser       0.40 \
        riser_pitch 0.80]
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

# Wires one channel above a row whose top edge is at Y: a metal1 stub from
# each pin up to its net's metal2 track, with via1. Each track runs over its
# pins and on to the x of ENDS(net) when given (a riser or a ring side).
# Returns a dict net -> track centre y.
proc becktile::channel {y pins tracks ends} {
    variable wire
    set half_stub  [expr {[dict get $wire stub] / 2.0}]
    set half_via   [expr {[dict get $wire via1] / 2.0}]
    set half_track [expr {[dict get $wire track] / 2.0}]
    set centres [dict create]
    set k 0
    foreach net $tracks {
        set ty [track_centre $y $k]
        dict set centres $net $ty
        set xs {}
        foreach pin $pins {
            lassign $pin pin_net x
            if {$pin_net ne $net} {
                continue
            }
            lappend xs $x
            rect m1 [expr {$x - $half_stub}] [expr {$y - 0.1}] [expr {$x + $half_stub}] \
                [expr {$ty + $half_via + 0.04}]
            rect via1 [expr {$x - $half_via}] [expr {$ty - $half_via}] [expr {$x + $half_via}] \
                [expr {$ty + $half_via}]
        }
        if {[dict exists $ends $net]} {
            lappend xs [dict get $ends $net]
        }
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - $half_track}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ty + $half_track}]
        incr k
    }
    return $centres
}

# Vertical metal3 riser whose left edge is X, with a via2 onto each track
# centre in YS. Returns the riser's top y.
proc becktile::riser {x ys} {
    variable wire
    set width [dict get $wire riser]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    rect m3 $x $y1 [expr {$x + $width}] $y2
    foreach y $ys {
        rect via2 [expr {$x + 0.06}] [expr {$y - 0.14}] [expr {$x + $width - 0.06}] [expr {$y + 0.14}]
    }
    return $y2
}

# via1 from a track down onto a ring's metal1 at x
proc becktile::ring_tap {x y} {
    variable wire
    set half [expr {[dict get $wire via1] / 2.0}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
