# ---------------------------------------------------------------------------
# paint.tcl    boxes, labels and instances in Magic, in um
# ---------------------------------------------------------------------------

namespace eval becktile {}

proc becktile::num {value} {
    return [format %.3f $value]
}

proc becktile::rect {layer x1 y1 x2 y2} {
    box values [num $x1]um [num $y1]um [num $x2]um [num $y2]um
    paint $layer
}

proc becktile::pin {name layer x y index} {
    box values [num $x]um [num $y]um [num $x]um [num $y]um
    label $name FreeSans 0 0 0 0 c $layer
    port make $index
}

# Places CELL with its origin at x y, in one of Magic's orientations (90
# turns the cell clockwise about its origin, h and v mirror it).
proc becktile::place_cell {cell instance x y {orientation 0}} {
    box values [num $x]um [num $y]um [num $x]um [num $y]um
    if {$orientation eq "0"} {
        getcell $cell child 0 0 parent [num $x]um [num $y]um
    } else {
        getcell $cell $orientation child 0 0 parent [num $x]um [num $y]um
    }
    identify $instance
}

# Outline of a cell from its FIXED_BBOX property, in um (the kit's magicrc
# sets a 5 nm internal grid).
proc becktile::outline {cell} {
    if {[catch {cellname property $cell FIXED_BBOX} values] || [llength $values] != 4} {
        error "becktile::outline: cell $cell has no FIXED_BBOX"
    }
    return [lmap value $values {expr {$value / 200.0}}]
}
