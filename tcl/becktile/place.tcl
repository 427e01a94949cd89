# ---------------------------------------------------------------------------
# place.tcl    common-centroid placement of unit capacitors
# ---------------------------------------------------------------------------

namespace eval becktile {
    namespace export grid place centroids check_centroids

    # largest grid side that becktile::grid tries, in sites
    variable grid_limit 64
}

# ---------------------------------------------------------------------------
# Argument checks
# ---------------------------------------------------------------------------

# Weights are read as decimal, because Tcl would take 010 as octal.
proc becktile::CheckWeights {caller weights} {
    if {[catch {llength $weights} count]} {
        error "$caller: weights are not a valid list"
    }
    if {$count == 0} {
        error "$caller: empty weight list"
    }
    set clean {}
    foreach weight $weights {
        if {![regexp {^[0-9]+$} $weight] || [scan $weight %d] == 0} {
            error "$caller: weight \"$weight\" is not a positive integer"
        }
        lappend clean [scan $weight %d]
    }
    return $clean
}

proc becktile::CheckSize {caller name value} {
    if {![regexp {^[0-9]+$} $value] || [scan $value %d] == 0} {
        error "$caller: $name \"$value\" is not a positive integer"
    }
    return [scan $value %d]
}

# Returns a dict bit -> list of {row col}.
proc becktile::ReadPlacement {caller placement rows cols} {
    set rows [CheckSize $caller rows $rows]
    set cols [CheckSize $caller cols $cols]
    if {[catch {llength $placement} count]} {
        error "$caller: placement is not a valid list"
    }
    if {$count == 0} {
        error "$caller: empty placement"
    }
    set sites {}
    set used {}
    foreach entry $placement {
        if {[catch {llength $entry} length] || $length != 3} {
            error "$caller: entry \"$entry\" is not {row col bit}"
        }
        foreach value $entry {
            if {![regexp {^[0-9]+$} $value]} {
                error "$caller: entry \"$entry\" is not three integers"
            }
        }
        lassign [lmap value $entry {scan $value %d}] row col bit
        if {$row >= $rows || $col >= $cols} {
            error "$caller: site $row $col is outside the ${rows}x${cols} grid"
        }
        if {[dict exists $used $row,$col]} {
            error "$caller: site $row $col is used twice"
        }
        dict set used $row,$col $bit
        dict lappend sites $bit [list $row $col]
    }
    return $sites
}

# ---------------------------------------------------------------------------
# Site order and fit
# ---------------------------------------------------------------------------

# Sites sorted by distance from the centre, then angle, row and column.
# Offsets are doubled so that the distance key stays an exact integer.
proc becktile::SiteOrder {rows cols} {
    set keys {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            set dr [expr {2 * $row - ($rows - 1)}]
            set dc [expr {2 * $col - ($cols - 1)}]
            lappend keys [list [expr {$dr * $dr + $dc * $dc}] \
                [expr {atan2($dr, $dc)}] $row $col]
        }
    }
    set keys [lsort -integer -index 3 $keys]
    set keys [lsort -integer -index 2 $keys]
    set keys [lsort -real -index 1 $keys]
    set keys [lsort -integer -index 0 $keys]
    return [lmap key $keys {lrange $key 2 3}]
}

proc becktile::Partner {site rows cols} {
    lassign $site row col
    list [expr {$rows - 1 - $row}] [expr {$cols - 1 - $col}]
}

# Singles take the centre site, then both sites of each pair in turn, so
# at most one site is lost to a broken pair.
proc becktile::Fits {weights rows cols} {
    set pairs 0
    set singles 0
    foreach weight $weights {
        incr pairs [expr {$weight / 2}]
        incr singles [expr {$weight % 2}]
    }
    if {$rows % 2 && $cols % 2 && $singles > 0} {
        incr singles -1
    }
    expr {$pairs + ($singles + 1) / 2 <= $rows * $cols / 2}
}

# ---------------------------------------------------------------------------
# Public procedures
# ---------------------------------------------------------------------------

# Smallest grid, grown a column or a row at a time, whose placement keeps
# every bit's centroid within LIMIT pitches of the array centre. Spare
# sites become dummies.
proc becktile::grid {weights {limit 1.0}} {
    variable grid_limit
    set weights [CheckWeights becktile::grid $weights]
    set limit [CheckLimit becktile::grid $limit]
    set sum [tcl::mathop::+ {*}$weights]

    set cols [expr {isqrt($sum)}]
    if {$cols * $cols < $sum} {
        incr cols
    }
    set rows [expr {($sum + $cols - 1) / $cols}]

    set best {}
    set grow cols
    while {$rows <= $grid_limit && $cols <= $grid_limit} {
        if {[Fits $weights $rows $cols]} {
            set placement [place $weights $rows $cols]
            lassign [FarthestBit [centroids $placement $rows $cols]] bit distance
            if {$distance <= $limit} {
                return [list $rows $cols]
            }
            if {$best eq "" || $distance < [lindex $best 3]} {
                set best [list $rows $cols $bit $distance]
            }
        }
        incr $grow
        set grow [expr {$grow eq "cols" ? "rows" : "cols"}]
    }

    set message "becktile::grid: no grid up to ${grid_limit}x$grid_limit places\
        weights {$weights} within $limit pitch"
    if {$best eq ""} {
        append message " (sum $sum does not fit)"
    } else {
        lassign $best rows cols bit distance
        append message [format "; best ${rows}x$cols leaves bit %d at %.4f pitch" \
            $bit $distance]
    }
    error $message
}

proc becktile::place {weights rows cols} {
    set weights [CheckWeights becktile::place $weights]
    set rows [CheckSize becktile::place rows $rows]
    set cols [CheckSize becktile::place cols $cols]
    if {![Fits $weights $rows $cols]} {
        error "becktile::place: grid ${rows}x${cols} too small for weights\
            {$weights} (sum [tcl::mathop::+ {*}$weights])"
    }
    set order [SiteOrder $rows $cols]
    set free {}
    foreach site $order {
        dict set free $site 1
    }
    set placement {}

    # Singles, smallest odd weight nearest the centre
    set odd {}
    set bit 0
    foreach weight $weights {
        if {$weight % 2} {
            lappend odd [list $bit $weight]
        }
        incr bit
    }
    set odd [lsort -integer -index 1 [lsort -integer -index 0 $odd]]
    set queue {}
    foreach entry $odd {
        set bit [lindex $entry 0]
        if {[llength $queue] == 0} {
            foreach site $order {
                if {[dict exists $free $site]} {
                    break
                }
            }
            set partner [Partner $site $rows $cols]
            set queue [list $site]
            if {$partner ne $site} {
                lappend queue $partner
            }
        }
        set queue [lassign $queue site]
        dict unset free $site
        lappend placement [list {*}$site $bit]
    }
    foreach site $queue {
        dict unset free $site
    }

    # Pairs, dealt to the bit with the largest share still owed
    set owed {}
    set total {}
    foreach weight $weights {
        lappend owed [expr {$weight / 2}]
        lappend total [expr {$weight / 2}]
    }
    foreach site $order {
        if {[tcl::mathop::+ {*}$owed] == 0} {
            break
        }
        set partner [Partner $site $rows $cols]
        if {$partner eq $site || ![dict exists $free $site]
                || ![dict exists $free $partner]} {
            continue
        }
        set best -1
        for {set bit 0} {$bit < [llength $weights]} {incr bit} {
            set left [lindex $owed $bit]
            if {$left == 0} {
                continue
            }
            if {$best < 0} {
                set best $bit
                continue
            }
            set share [expr {$left * [lindex $total $best]}]
            set bestShare [expr {[lindex $owed $best] * [lindex $total $bit]}]
            if {$share > $bestShare || ($share == $bestShare
                    && [lindex $weights $bit] > [lindex $weights $best])} {
                set best $bit
            }
        }
        lset owed $best [expr {[lindex $owed $best] - 1}]
        dict unset free $site
        dict unset free $partner
        lappend placement [list {*}$site $best] [list {*}$partner $best]
    }

    return [lsort -integer -index 0 [lsort -integer -index 1 $placement]]
}

proc becktile::centroids {placement rows cols} {
    set sites [ReadPlacement becktile::centroids $placement $rows $cols]
    set result {}
    foreach bit [lsort -integer [dict keys $sites]] {
        set sumRow 0
        set sumCol 0
        foreach site [dict get $sites $bit] {
            incr sumRow [lindex $site 0]
            incr sumCol [lindex $site 1]
        }
        set count [llength [dict get $sites $bit]]
        set dr [expr {double($sumRow) / $count - ($rows - 1) / 2.0}]
        set dc [expr {double($sumCol) / $count - ($cols - 1) / 2.0}]
        dict set result $bit [list $dr $dc [expr {sqrt($dr * $dr + $dc * $dc)}]]
    }
    return $result
}

# Bit whose centroid lies farthest from the centre, as {bit distance}.
# Ties go to the lower bit.
proc becktile::FarthestBit {centroids} {
    set worst {}
    set worstDistance -1.0
    dict for {bit centroid} $centroids {
        set distance [lindex $centroid 2]
        if {$distance > $worstDistance} {
            set worst $bit
            set worstDistance $distance
        }
    }
    return [list $worst $worstDistance]
}

proc becktile::CheckLimit {caller limit} {
    if {![string is double -strict $limit] || $limit < 0} {
        error "$caller: limit \"$limit\" is not a non-negative number"
    }
    return $limit
}

proc becktile::check_centroids {placement rows cols {limit 1.0}} {
    set limit [CheckLimit becktile::check_centroids $limit]
    ReadPlacement becktile::check_centroids $placement $rows $cols
    lassign [FarthestBit [centroids $placement $rows $cols]] worst worstDistance
    if {$worstDistance > $limit} {
        error [format "becktile::check_centroids: bit %d centroid is %.4f\
            pitch from the centre, limit %s" $worst $worstDistance $limit]
    }
    return [list $worst $worstDistance]
}
