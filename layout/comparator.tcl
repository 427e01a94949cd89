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

# pins of each cell in the order d1 d2 g1 g2 s b
set nmos_logic {
    {tail          tail           clk           clk            VSS  VSS}
    {left          left           right         right          x    VSS}
    {right         right          left          left           y    VSS}
    {left_inverted right_inverted left          right          VSS  VSS}
    {left_buffered right_buffered left_inverted right_inverted VSS  VSS}
    {out           VSS            left_buffered outb           n1   VSS}
    {outb          VSS            right_buffered out           n2   VSS}
}
set pmos_logic {
    {left          right          right         left           VDD  VDD}
    {left          right          clk           clk            VDD  VDD}
    {x             y              clk           clk            VDD  VDD}
    {left_inverted right_inverted left          right          VDD  VDD}
    {left_buffered right_buffered left_inverted right_inverted VDD  VDD}
    {out           out            left_buffered outb           VDD  VDD}
    {outb          outb           right_buffered out           VDD  VDD}
}
set ports  {inp inn clk out outb}
set order  {VSS VDD tail x y inp inn clk left right left_inverted right_inverted
            left_buffered right_buffered out outb}

set pair   [becktile::interdigitate comparator_pair nfet_pair ABBA \
    -devices {A {x inp} B {y inn}} -source tail -body VSS]
set nrow   [becktile::row comparator_nmos nfet_pair $nmos_logic]
set prow   [becktile::row comparator_pmos pfet_pair $pmos_logic]

# ---------------------------------------------------------------- routing ---

# nets with two or more pins, the ports and the ring nets get tracks
set count [dict create]
foreach row [list $pair $nrow $prow] {
    foreach pin [dict get $row pins] {
        dict incr count [lindex $pin 0]
    }
}
set routed {}
foreach net $order {
    if {[dict exists $count $net] && ([dict get $count $net] > 1 || $net in $ports)} {
        lappend routed $net
    }
}
set tracks [dict create]
set channels [dict create]
foreach {key row} [list pair $pair nmos $nrow pmos $prow] {
    dict set tracks $key [becktile::channel_tracks [dict get $row pins] $routed]
    dict set channels $key [becktile::channel_height [llength [dict get $tracks $key]]]
}

# risers for nets in more than one channel, and for ports
set risers {}
foreach net $routed {
    if {$net in {VSS VDD}} {
        continue
    }
    set used 0
    foreach key {pair nmos pmos} {
        if {$net in [dict get $tracks $key]} {
            incr used
        }
    }
    if {$used > 1 || $net in $ports} {
        lappend risers $net
    }
}

# ------------------------------------------------------------- floorplan ---

# 0.8 um keeps every diffusion clear of the ring taps, and 1.6 um between
# the rings clears the n-well of the p-tap ring.
set margin   0.8
set between  1.6
set ring     [dict get $becktile::ring_leaf width]
set nwidth   [dict get $nrow width]
set pwidth   [dict get $prow width]
set pairx    [expr {$margin + ($nwidth - [dict get $pair width]) / 2.0}]

set pair_y   $margin
set nrow_y   [expr {$pair_y + [dict get $pair height] + [dict get $channels pair]}]
set ntop     [expr {$nrow_y + [dict get $nrow height] + [dict get $channels nmos] + $margin}]
set ptap_box [becktile::ring_box [list 0 0 [expr {$nwidth + 2 * $margin}] $ntop]]

set pbottom  [expr {[lindex $ptap_box 3] + $ring + $between + $ring}]
set prow_y   [expr {$pbottom + $margin}]
set ptop     [expr {$prow_y + [dict get $prow height] + [dict get $channels pmos] + $margin}]
set ntap_box [becktile::ring_box [list 0 $pbottom [expr {$pwidth + 2 * $margin}] $ptop]]

set ptap_outer [becktile::guard_ring comparator_ptap $ptap_box ptap]
set ntap_outer [becktile::guard_ring comparator_ntap $ntap_box ntap]

# ---------------------------------------------------------------- assemble ---

load comparator
becktile::place_cell comparator_pair  pair  $pairx  $pair_y
becktile::place_cell comparator_nmos  nmos  $margin $nrow_y
becktile::place_cell comparator_pmos  pmos  $margin $prow_y
becktile::place_cell comparator_ptap  ptap  0 0
becktile::place_cell comparator_ntap  ntap  0 0

set right [expr {max([lindex $ptap_outer 2], [lindex $ntap_outer 2])}]
set riser_width [dict get $becktile::wire riser]
set riser_pitch [dict get $becktile::wire riser_pitch]
set riser_x [dict create]
set k 0
foreach net $risers {
    dict set riser_x $net [expr {$right + 0.6 + $k * $riser_pitch}]
    incr k
}

set ptap_side [expr {[lindex $ptap_box 2] + $ring / 2.0}]
set ntap_side [expr {[lindex $ntap_box 2] + $ring / 2.0}]
set taps [dict create]
foreach {key row x y side ring_net} [list \
        pair $pair $pairx $pair_y $ptap_side VSS \
        nmos $nrow $margin $nrow_y $ptap_side VSS \
        pmos $prow $margin $prow_y $ntap_side VDD] {
    set pins {}
    foreach pin [dict get $row pins] {
        lassign $pin net pin_x
        lappend pins [list $net [expr {$x + $pin_x}]]
    }
    set ends [dict create]
    foreach net [dict get $tracks $key] {
        if {[dict exists $riser_x $net]} {
            dict set ends $net [expr {[dict get $riser_x $net] + $riser_width}]
        } elseif {$net eq $ring_net} {
            dict set ends $net $side
        }
    }
    set top [expr {$y + [dict get $row height]}]
    set centres [becktile::channel $top $pins [dict get $tracks $key] $ends]
    dict for {net centre} $centres {
        if {$net eq $ring_net} {
            becktile::ring_tap $side $centre
        } elseif {[dict exists $riser_x $net]} {
            dict lappend taps $net $centre
        }
    }
}

# ------------------------------------------------------------------ ports ---

set index 1
foreach net $ports {
    set x [dict get $riser_x $net]
    set top [becktile::riser $x [dict get $taps $net]]
    becktile::pin $net m3 [expr {$x + $riser_width / 2.0}] [expr {$top - 0.15}] $index
    incr index
}
foreach net $risers {
    if {$net ni $ports} {
        becktile::riser [dict get $riser_x $net] [dict get $taps $net]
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
