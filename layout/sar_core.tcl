# ---------------------------------------------------------------------------
# sar_core.tcl    builds the core: cdac over bp_row with the bottom-plate
#                 channel between them, top_reset and the comparator above
#                 the array's exit, the shielded top route and the straps
# ---------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require becktile

source [file join $root design weights.tcl]
set build [file join $root build mag]
file mkdir $build [file join $root build gds]
foreach old [glob -nocomplain [file join $build sar_core.mag] [file join $build sar_core_land.mag]] {
    file delete $old
}
addpath [file join $root cells]
addpath $build
cd $build

# floorplan (um): gaps between blocks and the straps' places
set plan [dict create \
    edge_left   6.00 \
    top_track  -0.46 \
    band        0.86 \
    strap       1.60 \
    reset_gap   0.60 \
    comp_gap    1.36 \
    wide        2.00 \
    strap_gap   0.60 \
    vcm_up      4.40 \
    st_down     0.07 \
    top_gap     0.50 \
    right_strap 112.00 \
    st_x        114.00 \
    tie_drop    9.00 \
    comp_vss    {47.60 0} \
    comp_vdd    {6.80 0} \
    reset_vss   {0.60 0.22} \
    reset_vdd   {8.60 12.83} \
    inn_pad     -0.15 \
    st_y        11.00]
# comp_vss and comp_vdd are steps along the lower edges of the comparator's
# p-tap and n-tap rings from their VSS and VDD labels, which lie on the
# rings' metal1 at their lower left corners, so that a ring that moves with
# its devices (the input_half_width fault's narrow pair) takes its stack
# along; reset_vss and reset_vdd are points on top_reset's rails, in its
# own um; inn_pad is the comparator's inn pad centre less its label
dict with plan {}

# -------------------------------------------------------------- blocks ---

lassign [becktile::cell_box cdac] cx1 cy1 cx2 cy2
lassign [becktile::cell_box bp_row] bx1 by1 bx2 by2
lassign [becktile::cell_box comparator] kx1 ky1 kx2 ky2
lassign [becktile::cell_box top_reset] rx1 ry1 rx2 ry2
set bits [dict keys $weights]

# the channel: one track per bit net, the top one below the array's joins
set lower_y_top [expr {$cy1 + $top_track}]
set tracks [llength $bits]
set pitch [dict get $becktile::core_rule track_pitch]
set channel_low [expr {$lower_y_top - ($tracks - 1) * $pitch - 0.8}]
set bdx [expr {$cx1 - $bx1}]
set bdy [expr {$channel_low - $by2}]

# the route runs up from the exit; the reset's top pin and the comparator's
# inn lie on the exit's axis
lassign [becktile::label_at cdac top 0 0] exit_x exit_y
lassign [becktile::label_box top_reset top] t1 t2
set rdx [expr {$exit_x - $t1}]
set rdy [expr {$cy2 + $band + $strap + $reset_gap}]
lassign [becktile::label_at comparator inn 0 0] inn_x inn_y
set kdx [expr {$exit_x - $inn_x}]
set kdy [expr {$rdy + ($ry2 - $ry1) + $comp_gap - $ky1}]

load sar_core
becktile::place_cell cdac array 0 0
becktile::place_cell bp_row switches $bdx $bdy
becktile::place_cell top_reset reset $rdx $rdy
becktile::place_cell comparator comparator $kdx $kdy

# ------------------------------------------------------ bit-net channel ---

set lower {}
set upper {}
foreach net $bits {
    lassign [becktile::label_at bp_row $net $bdx $bdy] x y
    lappend lower [list $net $x]
    lassign [becktile::label_at cdac $net 0 0] ux uy
    lappend upper [list $net $ux $uy]
}
load sar_core
set centres [becktile::bit_channel $lower $upper [expr {$by2 + $bdy}] $lower_y_top]

# ------------------------------------------------------------ top route ---

becktile::landing_cell sar_core_land
load sar_core
set reset_land [lindex [becktile::label_at top_reset top $rdx $rdy] 1]
set comp_land [expr {$inn_y + $inn_pad + $kdy}]
set pad [dict get $becktile::core_rule pad]
set route_x [expr {$exit_x - 0.20}]
set route_top [expr {$comp_land + $pad / 2.0}]
# the landings sit 0.1 um off the pins' axis towards the route, so that
# their exempt box covers the route's shield margin on both sides
set land_x [expr {$route_x + 0.10}]
set landings [list [list $land_x $reset_land] [list $land_x $comp_land]]
set pieces [becktile::top_route $route_x $cy2 $route_top sar_core_land $landings 0.30 0]
becktile::net_label top m4 $route_x [expr {$cy2 + 2.0}]
becktile::ViaSquare via2 $exit_x $reset_land 0.30

# ------------------------------------------------------------- supplies ---

set xl [expr {$cx1 - $edge_left}]
set vdd_x1 [expr {$xl + 0.6}]
set vdd_x2 [expr {$vdd_x1 + $wide}]
set vss_x1 [expr {$vdd_x2 + $strap_gap}]
set vss_x2 [expr {$vss_x1 + $wide}]
set band_y1 [expr {$cy2 + $band}]
set band_y2 [expr {$band_y1 + $strap}]
set half_route [expr {[dict get $becktile::core_rule route] / 2.0}]
set route_x1 [expr {$route_x - $half_route}]
set shield_x1 [expr {$route_x1 - [dict get $becktile::core_rule margin]}]

# bp_row's buses out to the left edge, VDD and VSS onto their straps
foreach {net port} {VDD VDD VSS VSS VREF VREF VIN VIN sample SAMPLE} {
    lassign [becktile::label_at bp_row $net $bdx $bdy] x y
    becktile::rect m3 $xl [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    dict set bus_y $port $y
}
set vss_y [dict get $bus_y VSS]
set vdd_y [dict get $bus_y VDD]
becktile::rect m4 $vss_x1 [expr {$vss_y - 0.3}] $vss_x2 $band_y2
becktile::via3_row $vss_x1 [expr {$vss_y - 0.2}] $vss_x2 [expr {$vss_y + 0.2}]
becktile::rect m4 $vss_x1 $band_y1 [expr {$route_x1 - 0.74}] $band_y2

# the array's shield ring onto the VSS strap, above its bit buses
set tie_y [expr {$cy2 - $tie_drop}]
becktile::rect m3 [expr {$vss_x1 + 0.1}] [expr {$tie_y - 0.5}] -1.0 [expr {$tie_y + 0.5}]
becktile::via3_row $vss_x1 [expr {$tie_y - 0.2}] $vss_x2 [expr {$tie_y + 0.2}]

# the lower shield piece onto the band strap
set tab_y [expr {($band_y1 + $band_y2) / 2.0}]
becktile::rect m3 [expr {$route_x1 - 1.54}] [expr {$tab_y - 0.5}] [expr {$shield_x1 + 0.1}] [expr {$tab_y + 0.5}]
becktile::via3_row [expr {$route_x1 - 1.32}] [expr {$tab_y - 0.2}] [expr {$route_x1 - 0.96}] [expr {$tab_y + 0.2}]

# the reset's VSS rail onto the band strap
lassign $reset_vss px py
set px [expr {$px + $rdx}]
set py [expr {$py + $rdy}]
becktile::via_stack $px $py 1 4
becktile::rect m4 [expr {$px - 0.25}] $band_y1 [expr {$px + 0.25}] [expr {$py + 0.25}]

# the comparator's p-tap ring onto the band strap; the upper shield piece
# onto the same stack
lassign $comp_vss step_x step_y
lassign [becktile::label_at comparator VSS $kdx $kdy] px py
set px [expr {$px + $step_x}]
set py [expr {$py + $step_y}]
becktile::via_stack $px $py 1 4
becktile::rect m4 [expr {$px - 0.25}] $band_y1 [expr {$px + 0.25}] [expr {$py + 0.25}]
becktile::rect m3 [expr {$px - 0.25}] [expr {$py - 0.25}] [expr {$shield_x1 + 0.1}] [expr {$py + 0.25}]

# VDD: the left strap up to a strap over the comparator, down onto its
# n-tap ring, and down the right side onto the reset's VDD rail
set top_y1 [expr {$kdy + $ky2 + $top_gap}]
set top_y2 [expr {$top_y1 + $wide}]
set yt [expr {$top_y2 + 0.7}]
becktile::rect m4 $vdd_x1 [expr {$vdd_y - 0.3}] $vdd_x2 $top_y2
becktile::via3_row $vdd_x1 [expr {$vdd_y - 0.2}] $vdd_x2 [expr {$vdd_y + 0.2}]
becktile::rect m4 $vdd_x1 $top_y1 [expr {$right_strap + 1.0}] $top_y2
lassign $comp_vdd step_x step_y
lassign [becktile::label_at comparator VDD $kdx $kdy] px py
set px [expr {$px + $step_x}]
set py [expr {$py + $step_y}]
becktile::via_stack $px $py 1 4
becktile::rect m4 [expr {$px - 0.25}] [expr {$py - 0.25}] [expr {$px + 0.25}] $top_y1
lassign $reset_vdd px py
set px [expr {$px + $rdx}]
set py [expr {$py + $rdy}]
becktile::via_stack $px $py 1 4
becktile::rect m4 $right_strap [expr {$py - 0.3}] [expr {$right_strap + 1.0}] $top_y1
becktile::rect m4 [expr {$px - 0.25}] [expr {$py - 0.3}] $right_strap [expr {$py + 0.3}]

# ------------------------------------------------------------- signals ---

# VCM from the left edge to the reset and up to the comparator's inp
lassign [becktile::label_at top_reset VCM $rdx $rdy] vx vy
set vy [expr {$vy + $vcm_up}]
becktile::rect m3 $xl [expr {$vy - 0.2}] [expr {$vx + 0.2}] [expr {$vy + 0.2}]
becktile::ViaSquare via2 $vx $vy 0.30
lassign [becktile::label_at comparator inp $kdx $kdy] ix iy
becktile::rect m3 [expr {$ix - 0.2}] [expr {$vy - 0.2}] [expr {$ix + 0.2}] $iy

# SAMPLE_TOP from the reset up the right side; CLK and COMP up to the top
lassign [becktile::label_at top_reset sample_top $rdx $rdy] sx sy
set sy [expr {$rdy + $st_y}]
becktile::ViaSquare via2 $sx $sy 0.30
becktile::rect m3 [expr {$sx - 0.2}] [expr {$sy - 0.2}] [expr {$st_x + 0.2}] [expr {$sy + 0.2}]
becktile::rect m3 [expr {$st_x - 0.2}] [expr {$sy - 0.2}] [expr {$st_x + 0.2}] $yt
lassign [becktile::label_at comparator clk $kdx $kdy] clk_x clk_y
becktile::rect m3 [expr {$clk_x - 0.2}] $clk_y [expr {$clk_x + 0.2}] $yt
lassign [becktile::label_at comparator out $kdx $kdy] out_x out_y
becktile::rect m3 [expr {$out_x - 0.2}] $out_y [expr {$out_x + 0.2}] $yt

# ---------------------------------------------------------------- pins ---

set index 1
foreach port {VDD VSS VREF VCM VIN SAMPLE_TOP SAMPLE} {
    switch $port {
        VCM        {becktile::pin VCM m3 [expr {$xl + 0.1}] $vy $index}
        SAMPLE_TOP {becktile::pin SAMPLE_TOP m3 $st_x [expr {$yt - 0.1}] $index}
        default    {becktile::pin $port m3 [expr {$xl + 0.1}] [dict get $bus_y $port] $index}
    }
    incr index
}
foreach net $bits {
    if {$net eq "maind"} {
        continue
    }
    lassign [becktile::label_at bp_row ctl_$net $bdx $bdy] x y
    becktile::rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.6}]
    becktile::pin [string toupper $net] m2 $x [expr {$y + 0.1}] $index
    incr index
}
becktile::pin CLK m3 $clk_x [expr {$yt - 0.1}] $index
becktile::pin COMP m3 $out_x [expr {$yt - 0.1}] [expr {$index + 1}]
foreach net $bits {
    set ty [dict get $centres $net]
    lassign [lsearch -inline -index 0 $lower $net] _ x
    lassign [lsearch -inline -index 0 $upper $net] _ ux
    becktile::net_label bot_$net m2 [becktile::snap [expr {($x + $ux) / 2.0}]] $ty
}

# ------------------------------------------------------------ sign-off ---

select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
lassign [becktile::cell_box sar_core] x1 y1 x2 y2
puts [format "sar_core: %.2f um x %.2f um = %.0f um2, DRC %d" \
    [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}] $errors]
load sar_core_land
save sar_core_land
load sar_core
save sar_core
gds write [file join $root build gds sar_core.gds]
if {$errors > 0} {
    puts [drc listall why]
    exit 1
}
quit -noprompt
