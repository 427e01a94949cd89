# ---------------------------------------------------------------------------
# switch_row.tcl    row of bottom-plate switches in guard rings
# ---------------------------------------------------------------------------

namespace eval becktile {

    # leaf geometry of bp_switch (um)
    # The NMOS zone and the PMOS zone hold every device, li and metal1 shape;
    # only metal2 columns cross the band between them, where the rings run.
    variable switch_leaf [dict create \
        width    8.05 \
        height   27.40 \
        nzone    {0.30 0.285 7.75 9.885} \
        pzone    {0.30 15.055 7.75 27.12} \
        columns  {bot 1.50 VREF 6.80 VSS 6.80 VIN 0.48 ctl 3.45 sample 2.52 VDD 7.60}]

    # row rules (um): ring margin around each zone, metal3 bus centres
    # above the row's origin, and how far pins reach past the rings
    variable switch_rule [dict create \
        margin   0.80 \
        bus      0.40 \
        pad      0.40 \
        reach    0.40 \
        buses    {VREF 26.80 VSS 1.00 VIN 12.30 sample 13.00 VDD 26.00}]
}

# ------------------------------------------------------------------ layout ---

# Builds cell NAME with one CELL leaf for each entry of NETS, in order. Each
# entry is {bot ctl}: the bottom-plate net and the control net, or VSS for
# a control tied low. Returns a dict with the row's outer box and, for each
# port, its pin {x y layer}.
proc becktile::switch_row {name cell nets} {
    variable switch_leaf
    if {[llength $nets] == 0} {
        error "becktile::switch_row: no switches for row $name"
    }
    foreach entry $nets {
        if {[llength $entry] != 2} {
            error "becktile::switch_row: \"$entry\" is not {bot ctl}"
        }
    }
    load $name
    if {[llength [cellname list children $name]] > 0} {
        error "becktile::switch_row: cell $name already holds instances"
    }

    set count [llength $nets]
    for {set k 0} {$k < $count} {incr k} {
        place_cell $cell ${cell}_$k [expr {$k * [dict get $switch_leaf width]}] 0
    }
    set rings [SwitchRings $name $count]
    load $name
    place_cell ${name}_ptap ptap 0 0
    place_cell ${name}_ntap ntap 0 0

    set pins [dict merge [SwitchPins $nets $rings] [SwitchBuses $count $rings]]
    SwitchLabels $pins
    return [dict create box [RingsOuter $rings] pins $pins]
}

# ------------------------------------------------------------------ rings ---

# Zone box of COUNT leaves side by side, grown by the ring margin.
proc becktile::ZoneBox {zone count} {
    variable switch_leaf
    variable switch_rule
    lassign [dict get $switch_leaf $zone] x1 y1 x2 y2
    set margin [dict get $switch_rule margin]
    set x2 [expr {($count - 1) * [dict get $switch_leaf width] + $x2}]
    return [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
        [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
}

# A p-tap ring around the NMOS zones and an n-tap ring around the PMOS
# zones, each in its own cell. Returns {ptap_outer ntap_outer}.
proc becktile::SwitchRings {name count} {
    set ptap [guard_ring ${name}_ptap [ZoneBox nzone $count] ptap]
    set ntap [guard_ring ${name}_ntap [ZoneBox pzone $count] ntap]
    if {[lindex $ptap 3] >= [lindex $ntap 1]} {
        error "becktile::switch_row: the p-tap and n-tap rings overlap"
    }
    return [list $ptap $ntap]
}

proc becktile::RingsOuter {rings} {
    lassign $rings ptap ntap
    return [list [expr {min([lindex $ptap 0], [lindex $ntap 0])}] [lindex $ptap 1] \
        [expr {max([lindex $ptap 2], [lindex $ntap 2])}] [lindex $ntap 3]]
}

# ------------------------------------------------------------------ buses ---

# Metal3 bus of each shared port across the row, with a via2 onto the
# leaf's metal2 column, and the VSS and VDD buses tied to their rings at
# both ends. Returns the pin {x y m3} of each bus.
proc becktile::SwitchBuses {count rings} {
    variable switch_leaf
    variable switch_rule
    lassign $rings ptap ntap
    set half  [expr {[dict get $switch_rule bus] / 2.0}]
    set width [dict get $switch_leaf width]
    set ring  [dict get $becktile::ring_leaf width]
    set left  [expr {[lindex $ptap 0] + $ring / 2.0}]
    set pins  [dict create]

    dict for {net y} [dict get $switch_rule buses] {
        set right [expr {($count - 1) * $width + [dict get $switch_leaf columns $net]}]
        if {$net in {VSS VDD}} {
            set outer [expr {$net eq "VSS" ? $ptap : $ntap}]
            set right [expr {[lindex $outer 2] - $ring / 2.0}]
            RingVia $left $y
            RingVia $right $y
        }
        rect m3 [expr {$left - $half}] [expr {$y - $half}] [expr {$right + $half}] [expr {$y + $half}]
        for {set k 0} {$k < $count} {incr k} {
            ColumnVia [expr {$k * $width + [dict get $switch_leaf columns $net]}] $y
        }
        dict set pins $net [list [expr {$left + 1.0}] $y m3]
    }
    return $pins
}

# via2 with a metal2 pad from a leaf's column onto a bus
proc becktile::ColumnVia {x y} {
    variable switch_rule
    set half [expr {[dict get $switch_rule pad] / 2.0}]
    rect m2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# via1 and via2 stacked from a ring's metal1 up to a bus
proc becktile::RingVia {x y} {
    ColumnVia $x $y
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# ------------------------------------------------------------------- pins ---

# Each leaf's bot column runs up past the n-tap ring and its ctl column
# down past the p-tap ring, where they are labelled. A ctl of VSS is tied
# to the VSS bus instead. Returns the pin {x y m2} of each, the bottom
# plates first.
proc becktile::SwitchPins {nets rings} {
    variable switch_leaf
    variable switch_rule
    lassign $rings ptap ntap
    set width [dict get $switch_leaf width]
    set reach [dict get $switch_rule reach]
    set top   [expr {[lindex $ntap 3] + $reach}]
    set bottom [expr {[lindex $ptap 1] - $reach}]
    set bots  [dict create]
    set ctls  [dict create]
    set k 0
    foreach entry $nets {
        lassign $entry bot ctl
        set x [expr {$k * $width + [dict get $switch_leaf columns bot]}]
        rect m2 [expr {$x - 0.13}] [dict get $switch_leaf height] [expr {$x + 0.13}] $top
        dict set bots $bot [list $x [expr {$top - 0.1}] m2]

        set x [expr {$k * $width + [dict get $switch_leaf columns ctl]}]
        if {$ctl eq "VSS"} {
            ColumnVia $x [dict get $switch_rule buses VSS]
        } else {
            rect m2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] 0
            dict set ctls $ctl [list $x [expr {$bottom + 0.1}] m2]
        }
        incr k
    }
    return [dict merge $bots $ctls]
}

proc becktile::SwitchLabels {pins} {
    set index 1
    dict for {net pin} $pins {
        lassign $pin x y layer
        pin $net $layer $x $y $index
        incr index
    }
}
