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

proc becktile::place_cell {cell instance x y} {
    box values [num $x]um [num $y]um [num $x]um [num $y]um
    getcell $cell
    identify $instance
}

