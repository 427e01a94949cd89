# ---------------------------------------------------------------------------
# place.test    common-centroid placement tests
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] \
    .. .. tcl becktile place.tcl]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

set split {64 32 16 8 4 2 1 1 64 32 16 8 4 2 1 1}

# Returns "ok" or the first fault found in the placement of weights.
proc place_audit {weights} {
    lassign [becktile::grid $weights] rows cols
    set placement [becktile::place $weights $rows $cols]
    set used {}
    set count {}
    foreach entry $placement {
        lassign $entry row col bit
        if {$row < 0 || $row >= $rows || $col < 0 || $col >= $cols} {
            return "site $row $col outside ${rows}x${cols}"
        }
        if {[dict exists $used $row,$col]} {
            return "site $row $col used twice"
        }
        dict set used $row,$col 1
        dict incr count $bit
    }
    if {[llength $placement] != [tcl::mathop::+ {*}$weights]} {
        return "[llength $placement] units placed"
    }
    set bit 0
    foreach weight $weights {
        dict incr count $bit 0
        if {[dict get $count $bit] != $weight} {
            return "bit $bit has [dict get $count $bit] units"
        }
        incr bit
    }
    becktile::check_centroids $placement $rows $cols
    return ok
}

# A run of count units on one row, centred on the middle column.
proc place_run {row count cols bit} {
    set first [expr {($cols - $count) / 2}]
    set units {}
    for {set col $first} {$col < $first + $count} {incr col} {
        lappend units [list $row $col $bit]
    }
    return $units
}

# ---------------------------------------------------------------------------
# Placement of whole vectors
# ---------------------------------------------------------------------------

test place-1.1 {split vector grid} -body {
    becktile::grid $split
} -result {16 16}

test place-1.2 {split vector placement} -body {
    place_audit $split
} -result ok

test place-1.3 {binary vector placement} -body {
    place_audit {1 2 4 8 16}
} -result ok

test place-1.4 {odd weights placement} -body {
    place_audit {3 5 7}
} -result ok

test place-1.5 {sum below a full square} -body {
    list [becktile::grid {2 3 6 11}] [place_audit {2 3 6 11}]
} -result {{5 5} ok}

test place-1.6 {rectangular grid} -body {
    list [becktile::grid {1 2 3}] [place_audit {1 2 3}]
} -result {{2 3} ok}

test place-1.7 {split vector worst centroid} -body {
    set placement [becktile::place $split 16 16]
    format %.4f [lindex [becktile::check_centroids $placement 16 16] 1]
} -result 0.7071

test place-1.8 {placement is deterministic} -body {
    expr {[becktile::place $split 16 16] eq [becktile::place $split 16 16]}
} -result 1

test place-1.9 {split rows hold at most 16 bits} -body {
    set bits {}
    foreach entry [becktile::place $split 16 16] {
        lassign $entry row col bit
        dict set bits $row $bit 1
    }
    set widest 0
    dict for {row members} $bits {
        set widest [expr {max($widest, [dict size $members])}]
    }
    expr {$widest <= 16}
} -result 1

# ---------------------------------------------------------------------------
# Grid shapes that keep the centroid limit
# ---------------------------------------------------------------------------

set half_split {32 16 8 4 2 1 1 32 16 8 4 2 1 1}

# The 11x12 grid holds the 128 units, but bit 12 lands 1.118 pitch from
# the centre there, so grid must grow past it.
test place-5.1 {grid refuses the shape that only holds the units} -body {
    becktile::check_centroids [becktile::place $half_split 11 12] 11 12
} -returnCodes error -match glob \
    -result {becktile::check_centroids: bit 12 *1.1180 pitch*}

test place-5.2 {grid grows until the centroids meet the limit} -body {
    lassign [becktile::grid $half_split] rows cols
    list $rows $cols [place_audit $half_split]
} -result {11 13 ok}

# Unequal vectors, each in both orders: odd entries, sums that fill no
# square and split arrays of other sizes.
set vectors {
    {5 3 9 1}
    {7 7 2 13 1}
    {3 3 3 3 3 3 3}
    {1 2 4 8 16 32 64 100}
    {11 1 1 6 2}
    {16 8 4 2 1 1 16 8 4 2 1 1}
    {128 64 32 16 8 4 2 1 1 128 64 32 16 8 4 2 1 1}
}
set case 0
foreach vector $vectors {
    incr case
    test place-5.3.$case "vector {$vector} in both orders" -body {
        list [place_audit $vector] [place_audit [lreverse $vector]]
    } -result {ok ok}
}

test place-5.4 {the chosen shape is the first that meets the limit} -body {
    set shapes {}
    foreach vector {{1 1 1 1 1} {5 3 9 1}} {
        lappend shapes [becktile::grid $vector]
    }
    set shapes
} -result {{3 5} {4 5}}

test place-5.5 {a vector past the size limit fails} -body {
    becktile::grid {4096 1}
} -returnCodes error \
    -result {becktile::grid: no grid up to 64x64 places weights {4096 1} within 1.0 pitch (sum 4097 does not fit)}

# Six single units: the nearest six sites of any grid include one at
# least 1.118 pitch out, so no shape meets the limit.
test place-5.6 {a vector no grid can place names the bit and its distance} -body {
    becktile::grid {1 1 1 1 1 1}
} -returnCodes error -match glob \
    -result {becktile::grid: no grid up to 64x64 *; best 2x3 leaves bit 2 at 1.1180 pitch}

# Five singles on 2x3 leave one 1.118 pitch out: refused at 1.0, taken
# at 1.2.
test place-5.7 {the limit decides the shape} -body {
    list [becktile::grid {1 1 1 1 1}] [becktile::grid {1 1 1 1 1} 1.2]
} -result {{3 5} {2 3}}

test place-5.8 {bad limit} -body {
    list [catch {becktile::grid {1 2} -1} negative] $negative \
        [catch {becktile::grid {1 2} x} text] $text
} -match glob -result {1 {becktile::grid: limit*} 1 {becktile::grid: limit*}}

# ---------------------------------------------------------------------------
# Hand calculation
# ---------------------------------------------------------------------------

# Weights 1 2 on a 2x2 grid. The centre is (0.5, 0.5) and every site lies
# sqrt(0.5) from it, so the angle atan2(row offset, col offset) decides:
# (0,0) -135 deg, (0,1) -45 deg, (1,1) 45 deg, (1,0) 135 deg. Bit 0 takes
# its single on (0,0), whose partner (1,1) stays empty. Bit 1 takes the
# pair (0,1) and (1,0), centred exactly. Bit 0 is offset by (-0.5, -0.5).
test place-2.1 {hand placement of 1 2} -body {
    becktile::place {1 2} 2 2
} -result {{0 0 0} {0 1 1} {1 0 1}}

test place-2.2 {hand centroids of 1 2} -body {
    becktile::centroids [becktile::place {1 2} 2 2] 2 2
} -result [list 0 [list -0.5 -0.5 [expr {sqrt(0.5)}]] 1 {0.0 0.0 0.0}]

# ---------------------------------------------------------------------------
# Centroid check
# ---------------------------------------------------------------------------

# On a 4x51 grid the centre is row 1.5, column 25. Each run is centred on
# column 25, so only the row offset remains. Row 3 is 1.5 and row 2 is 0.5
# from the centre.
#   51 units on row 3, 49 on row 2:  (51*1.5 + 49*0.5) / 100 = 1.01
#   49 units on row 3, 51 on row 2:  (49*1.5 + 51*0.5) / 100 = 0.99
test place-3.1 {bit at 1.01 pitch fails} -body {
    becktile::check_centroids \
        [concat [place_run 3 51 51 0] [place_run 2 49 51 0]] 4 51
} -returnCodes error -match glob \
    -result {becktile::check_centroids: bit 0 *1.0100 pitch*}

test place-3.2 {bit at 0.99 pitch passes} -body {
    set worst [becktile::check_centroids \
        [concat [place_run 3 49 51 0] [place_run 2 51 51 0]] 4 51]
    list [lindex $worst 0] [format %.4f [lindex $worst 1]]
} -result {0 0.9900}

# On a 3x3 grid the centre is (1,1). A single unit on (1,2) is exactly
# 1.0 pitch away, which passes. Units on (0,0) and (1,1) average to
# (0.5, 0.5), which is sqrt(0.5) away.
test place-3.3 {worse bit reported, far bit first} -body {
    becktile::check_centroids {{1 2 0} {0 0 1} {1 1 1}} 3 3
} -result {0 1.0}

test place-3.4 {worse bit reported, far bit last} -body {
    becktile::check_centroids {{0 0 1} {1 1 1} {1 2 0}} 3 3
} -result {0 1.0}

test place-3.5 {worse bit reported with labels swapped} -body {
    list [becktile::check_centroids {{1 2 1} {0 0 0} {1 1 0}} 3 3] \
        [becktile::check_centroids {{0 0 0} {1 1 0} {1 2 1}} 3 3]
} -result {{1 1.0} {1 1.0}}

test place-3.6 {tighter limit} -body {
    becktile::check_centroids {{1 2 0} {0 0 1} {1 1 1}} 3 3 0.5
} -returnCodes error -match glob \
    -result {becktile::check_centroids: bit 0 *1.0000 pitch*}

# ---------------------------------------------------------------------------
# Argument errors
# ---------------------------------------------------------------------------

test place-4.1 {missing weights} -body {
    becktile::place
} -returnCodes error -match glob -result {wrong # args: *becktile::place*}

test place-4.2 {empty weights} -body {
    becktile::place {} 4 4
} -returnCodes error -match glob -result {becktile::place:*empty*}

test place-4.3 {non-numeric weight} -body {
    becktile::place {1 abc 2} 4 4
} -returnCodes error -match glob -result {becktile::place:*"abc"*}

test place-4.4 {fractional weight} -body {
    becktile::place {1 2.5 2} 4 4
} -returnCodes error -match glob -result {becktile::place:*"2.5"*}

test place-4.5 {empty weight entry} -body {
    becktile::place {1 {} 2} 4 4
} -returnCodes error -match glob -result {becktile::place:*""*}

test place-4.6 {zero and negative weights} -body {
    list [catch {becktile::place {1 0} 4 4} zero] $zero \
        [catch {becktile::place {1 -3} 4 4} negative] $negative
} -match glob -result {1 {becktile::place:*"0"*} 1 {becktile::place:*"-3"*}}

test place-4.7 {bad rows and cols} -body {
    list [catch {becktile::place {1 2} 0 2} zero] $zero \
        [catch {becktile::place {1 2} 2 x} text] $text
} -match glob -result {1 {becktile::place: rows*} 1 {becktile::place: cols*}}

test place-4.8 {grid too small} -body {
    becktile::place {4 4} 2 2
} -returnCodes error -match glob -result {becktile::place:*too small*}

test place-4.9 {grid errors} -body {
    list [catch {becktile::grid} missing] $missing \
        [catch {becktile::grid {}} empty] $empty \
        [catch {becktile::grid {2 abc}} text] $text
} -match glob \
    -result {1 {wrong # args:*} 1 {becktile::grid:*} 1 {becktile::grid:*}}

test place-4.10 {garbled placements} -body {
    set faults {}
    foreach placement {{} {{0 0}} {{0 x 0}} {{0 2 0}} {{0 0 0} {0 0 1}}} {
        catch {becktile::check_centroids $placement 2 2} message
        lappend faults $message
    }
    foreach placement {{} {{0 1 0 0}}} {
        catch {becktile::centroids $placement 2 2} message
        lappend faults $message
    }
    join $faults \n
} -result {becktile::check_centroids: empty placement
becktile::check_centroids: entry "0 0" is not {row col bit}
becktile::check_centroids: entry "0 x 0" is not three integers
becktile::check_centroids: site 0 2 is outside the 2x2 grid
becktile::check_centroids: site 0 0 is used twice
becktile::centroids: empty placement
becktile::centroids: entry "0 1 0 0" is not {row col bit}}

cleanupTests
