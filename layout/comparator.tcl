# ---------------------------------------------------------------------------
# comparator.tcl    builds the StrongARM comparator
# ---------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require becktile

set build [file join $root build mag]
file mkdir $build [file join $root build gds]
foreach old [glob -nocomplain -directory $build comparator*.mag] {
    file delete $old
}
addpath [file join $root cells]
cd $build

# --------------------------------------------------------------- devices ---

# Pins of each cell in the order d1 d2 g1 g2 s b. Each row is the mirror
# image of itself about the axis of the input pair, with x, left and their
# followers on the left and y, right and theirs on the right; only the two
# clock inverters at the ends differ.
set nmos_logic {
    {clk_n          clk_n          clk            clk            VSS  VSS}
    {out            VSS            left_buffered  outb           n1   VSS}
    {left_inverted  left_buffered  left           left_inverted  VSS  VSS}
    {left           left           right          right          x    VSS}
    {tail           tail           clk_i          clk_i          VSS  VSS}
    {right          right          left           left           y    VSS}
    {right_buffered right_inverted right_inverted right          VSS  VSS}
    {VSS            outb           out            right_buffered n2   VSS}
    {clk_i          clk_i          clk_n          clk_n          VSS  VSS}
}
set pmos_logic {
    {clk_n          clk_n          clk            clk            VDD  VDD}
    {out            out            left_buffered  outb           VDD  VDD}
    {left_inverted  left_buffered  left           left_inverted  VDD  VDD}
    {left           left           right          clk_i          VDD  VDD}
    {x              y              clk_i          clk_i          VDD  VDD}
    {right          right          clk_i          left           VDD  VDD}
    {right_buffered right_inverted right_inverted right          VDD  VDD}
    {outb           outb           out            right_buffered VDD  VDD}
    {clk_i          clk_i          clk_n          clk_n          VDD  VDD}
}
set ports  {inp inn clk out outb}
set order  {VSS VDD tail x y inp inn left right left_inverted right_inverted
            left_buffered right_buffered out outb clk clk_n clk_i}
# The outputs hold the last decision, so a shield keeps them off the latch.
set pairs  {{x y} {left right} {left_inverted right_inverted}
            {left_buffered right_buffered} shield {out outb} {inp inn}}
set clocks {clk clk_n clk_i}

# The input pair takes the finger count that the sizing chose, in a pattern
# whose mirror image swaps the two devices: ABBA repeated, then its mirror
# with the letters swapped.
source [file join $root design params.tcl]
if {$pair_fingers % 4 != 0 || $pair_finger_width != 2.0 || $pair_length != 0.5} {
    error "comparator: nfet_pair cannot draw $pair_fingers fingers of\
        $pair_finger_width um by $pair_length um"
}
set half    [string repeat ABBA [expr {$pair_fingers / 4}]]
set pattern $half[string map {A B B A} [string reverse $half]]
set pair   [becktile::interdigitate comparator_pair nfet_pair $pattern \
    -devices {A {x inp} B {y inn}} -source tail -body VSS]
set nrow   [becktile::row comparator_nmos nfet_pair $nmos_logic]
set prow   [becktile::row comparator_pmos pfet_pair $pmos_logic]

# ------------------------------------------------------------- floorplan ---

# 0.8 um keeps every diffusion clear of the ring taps, and 1.6 um between
# the rings clears the n-well of the p-tap ring.
set margin   0.8
set between  1.6
set ring     [dict get $becktile::ring_leaf width]
set nwidth   [dict get $nrow width]
set pwidth   [dict get $prow width]
if {$nwidth != $pwidth} {
    error "comparator: the NMOS and PMOS rows differ in width"
}
set axis     [expr {$margin + $nwidth / 2.0}]
set pairx    [expr {$axis - [dict get $pair width] / 2.0}]
set pair_y   $margin

# pins of each row, placed
set placed [dict create]
foreach {key row x} [list pair $pair $pairx nmos $nrow $margin pmos $prow $margin] {
    dict set placed $key [lmap pin [dict get $row pins] {
        list [lindex $pin 0] [expr {$x + [lindex $pin 1]}]
    }]
}

# nets with two or more pins, the ports and the ring nets get tracks
set count [dict create]
dict for {key pins} $placed {
    foreach pin $pins {
        dict incr count [lindex $pin 0]
    }
}
set routed {}
foreach net $order {
    if {[dict exists $count $net] && ([dict get $count $net] > 1 || $net in $ports)} {
        lappend routed $net
    }
}
set levels [dict create]
set channels [dict create]
foreach {key shield} {pair VSS nmos VSS pmos VDD} {
    dict set levels $key [becktile::mirror_levels [dict get $placed $key] $routed $pairs \
        $clocks $shield $axis]
    dict set channels $key [becktile::channel_height [llength [dict get $levels $key]]]
}

set nrow_y   [expr {$pair_y + [dict get $pair height] + [dict get $channels pair]}]
set ntop     [expr {$nrow_y + [dict get $nrow height] + [dict get $channels nmos] + $margin}]
set ptap_box [becktile::ring_box [list 0 0 [expr {$nwidth + 2 * $margin}] $ntop]]

set pbottom  [expr {[lindex $ptap_box 3] + $ring + $between + $ring}]
set prow_y   [expr {$pbottom + $margin}]
set ptop     [expr {$prow_y + [dict get $prow height] + [dict get $channels pmos] + $margin}]
set ntap_box [becktile::ring_box [list 0 $pbottom [expr {$pwidth + 2 * $margin}] $ptop]]

# ----------------------------------------------------------------- risers ---

# a riser for each net in more than one channel and for each port
set risers {}
foreach net $routed {
    if {$net in {VSS VDD}} {
        continue
    }
    set used 0
    dict for {key list} $levels {
        if {[lsearch -index 0 $list $net] >= 0 || [lsearch -index 1 $list $net] >= 0} {
            incr used
        }
    }
    if {$used > 1 || $net in $ports} {
        lappend risers $net
    }
}

# The first net of each pair rises on the left and the second at the mirror
# place on the right. Single nets rise on both sides, the clocks 2 um
# further out, and a single port on the right alone.
set ptap_outer [becktile::guard_ring comparator_ptap $ptap_box ptap]
set ntap_outer [becktile::guard_ring comparator_ntap $ntap_box ntap]
set ring_right [expr {max([lindex $ptap_outer 2], [lindex $ntap_outer 2])}]
set riser_width [dict get $becktile::wire riser]
set riser_pitch [dict get $becktile::wire riser_pitch]
set riser_x [dict create]
set riser_side [dict create]
set k 0
foreach matched $pairs {
    lassign $matched first second
    if {$matched ne "shield" && $first in $risers} {
        set x [expr {$ring_right + 0.6 + $k * $riser_pitch}]
        dict set riser_x $second $x
        dict set riser_x $first [expr {2 * $axis - $x - $riser_width}]
        dict set riser_side $first left
        dict set riser_side $second right
        incr k
    }
}
foreach group {single clock} gap {0.6 2.6} {
    foreach net $risers {
        if {[dict exists $riser_x $net] || ($group eq "clock") != ($net in $clocks)} {
            continue
        }
        set x [expr {$ring_right + $gap + $k * $riser_pitch}]
        if {$net in $ports} {
            dict set riser_x $net $x
            dict set riser_side $net right
        } else {
            dict set riser_x $net [list [expr {2 * $axis - $x - $riser_width}] $x]
            dict set riser_side $net {left right}
        }
        incr k
    }
}

# ---------------------------------------------------------------- assemble ---

load comparator
becktile::place_cell comparator_pair  pair  $pairx  $pair_y
becktile::place_cell comparator_nmos  nmos  $margin $nrow_y
becktile::place_cell comparator_pmos  pmos  $margin $prow_y
becktile::place_cell comparator_ptap  ptap  0 0
becktile::place_cell comparator_ntap  ntap  0 0

# ---------------------------------------------------------------- channels ---

set taps [dict create]
foreach {key row y box ring_net} [list \
        pair $pair $pair_y $ptap_box VSS \
        nmos $nrow $nrow_y $ptap_box VSS \
        pmos $prow $prow_y $ntap_box VDD] {
    set left  [expr {[lindex $box 0] - $ring / 2.0}]
    set side  [expr {[lindex $box 2] + $ring / 2.0}]

    # nets of full levels run from ring side to ring side, so that every
    # pin stub of a pair crosses them and each side of a pair sees them
    set ends [dict create]
    foreach level [dict get $levels $key] {
        foreach net [lsort -unique $level] {
            if {[lindex $level 0] eq [lindex $level 1]} {
                dict set ends $net [list $left $side]
            }
            if {[dict exists $riser_x $net]} {
                foreach x [dict get $riser_x $net] {
                    dict lappend ends $net [expr {$x + $riser_width / 2.0}]
                }
            }
        }
    }
    set top [expr {$y + [dict get $row height]}]
    set centres [becktile::mirror_channel $top [dict get $placed $key] \
        [dict get $levels $key] $ends $axis]
    dict for {net sides} $centres {
        if {[becktile::IsShield $net $ring_net]} {
            becktile::ring_tap $left [dict get $sides left]
            becktile::ring_tap $side [dict get $sides right]
        } elseif {[dict exists $riser_x $net]} {
            foreach riser_at [dict get $riser_side $net] {
                dict lappend taps $net,$riser_at [dict get $sides $riser_at]
            }
        }
    }
}

# ------------------------------------------------------------------ ports ---

set index 1
foreach net $ports {
    set x [dict get $riser_x $net]
    set top [becktile::riser $x [dict get $taps $net,[dict get $riser_side $net]]]
    becktile::pin $net m3 [expr {$x + $riser_width / 2.0}] [expr {$top - 0.15}] $index
    incr index
}
foreach net $risers {
    if {$net ni $ports} {
        foreach x [dict get $riser_x $net] riser_at [dict get $riser_side $net] {
            becktile::riser $x [dict get $taps $net,$riser_at]
        }
    }
}
foreach {net outer} [list VDD $ntap_outer VSS $ptap_outer] {
    lassign $outer x1 y1
    becktile::rect m1 [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x1 + 0.45}] [expr {$y1 + 0.45}]
    becktile::pin $net m1 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] $index
    incr index
}

# --------------------------------------------------------------- write out ---

select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
lassign [becktile::bbox_um] x1 y1 x2 y2
puts [format "comparator: %.2f um x %.2f um, DRC %d" [expr {$x2 - $x1}] [expr {$y2 - $y1}] $errors]
foreach cell {comparator comparator_pair comparator_nmos comparator_pmos comparator_ptap comparator_ntap} {
    load $cell
    save $cell
}
load comparator
gds write [file join $root build gds comparator.gds]
if {$errors > 0} {
    puts [drc listall why]
    exit 1
}
quit -noprompt
