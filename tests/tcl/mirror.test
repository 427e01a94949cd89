# ---------------------------------------------------------------------------
# mirror.test    track levels of mirrored channels
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tcl becktile route.tcl]

# pins {net x} about an axis at x = 10
set axis 10.0

# ------------------------------------------------------------------- kinds ---

test kind-half "nets on their own sides share a level" -body {
    becktile::PairKind {{x 7.5} {y 12.5} {tail 10.5}} x y $axis
} -result {half x y}

test kind-half-swapped "the net on the left comes first" -body {
    becktile::PairKind {{x 12.5} {y 7.5}} x y $axis
} -result {half y x}

test kind-twist-unmatched "crossing nets that are not mirror images fail" -body {
    becktile::PairKind {{x 1.5} {y 3.5} {y 16.5} {x 18.5} {x 8.5} {y 11.5}} x y $axis
} -returnCodes error -match glob -result {*not mirror images*}

test kind-twist-mirrored "mirror images on both sides are twisted" -body {
    becktile::PairKind {{x 1.5} {y 3.5} {x 16.5} {y 18.5}} x y $axis
} -result {twist x y}

test kind-unmatched "pins that are not mirror images fail" -body {
    becktile::PairKind {{x 7.5} {y 12.0}} x y $axis
} -returnCodes error -result {becktile::mirror_levels: pins of x and y are not mirror images about x = 10.0}

test kind-on-axis "a pin on the axis fails" -body {
    becktile::PairKind {{x 10.0} {y 10.0}} x y $axis
} -returnCodes error -result {becktile::mirror_levels: a pin of x lies on the axis x = 10.0}

# ------------------------------------------------------------------ levels ---

set pins {
    {VSS 9.5} {VSS 10.5} {tail 9.0} {tail 11.0} {clk 8.0} {clk 12.0}
    {x 7.5} {y 12.5} {left 6.0} {right 14.0} {left 13.0} {right 7.0}
    {out 5.0} {outb 15.0} {outb 4.0} {out 16.0}
}
set routed {VSS tail x y left right out outb clk}

test levels-order "shield, single nets, shielded clock, pairs in order, twists parted" -body {
    becktile::mirror_levels $pins $routed {{x y} {left right} {out outb}} {clk} VSS $axis
} -result {{VSS VSS} {tail tail} {VSS:1 VSS:1} {clk clk} {VSS:2 VSS:2} {x y} {left right} {right left} {VSS:3 VSS:3} {out outb} {outb out} {VSS:4 VSS:4}}

test levels-half-between "a half level between two twisted pairs parts them" -body {
    set levels [becktile::mirror_levels $pins $routed {{left right} {x y} {out outb}} {clk} VSS $axis]
    lrange $levels 5 end
} -result {{left right} {right left} {x y} {out outb} {outb out} {VSS:3 VSS:3}}

test levels-shield-entry "an entry shield adds one shield level" -body {
    set levels [becktile::mirror_levels $pins {VSS tail x y left right clk} \
        {{x y} shield {left right}} {clk} VSS $axis]
    lrange $levels 5 end
} -result {{x y} {VSS:3 VSS:3} {left right} {right left} {VSS:4 VSS:4}}

test levels-lone-net "a pair with one net in the channel runs full width" -body {
    becktile::mirror_levels {{VSS 9.5} {x 7.5} {x 6.5}} {VSS x y} {{x y}} {} VSS $axis
} -result {{VSS VSS} {x x} {VSS:1 VSS:1}}

test levels-clocks "every clock has a supply level on each side" -body {
    becktile::mirror_levels {{VSS 9.5} {clk 8.0} {clk 12.0} {clk_i 9.0} {clk_i 11.0}} \
        {VSS clk clk_i} {} {clk clk_i} VSS $axis
} -result {{VSS VSS} {clk clk} {VSS:1 VSS:1} {clk_i clk_i} {VSS:2 VSS:2}}

cleanupTests
