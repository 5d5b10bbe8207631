# UNIT ORDER IN A ROW

# Slots of one row for a ratio list such as {1 8 14}: the group index of
# each slot, left to right. Every group is placed in mirrored pairs about the
# row centre, so its centroid is the centre; a group with an odd count needs
# the centre slot, which only one group can have.
proc kirnoise::centroid_order {owner ratio} {
    if {[llength $ratio] == 0} {
        error "$owner: ratio is empty"
    }
    set odd {}
    set total 0
    foreach count $ratio {
        whole $owner ratio $count
        if {$count % 2} {
            lappend odd $count
        }
        incr total $count
    }
    if {[llength $odd] > 1} {
        error "$owner: ratio {$ratio} cannot share a centroid in one row:\
               [llength $odd] groups have an odd unit count ([join $odd {, }]),\
               at most one may"
    }
    set slots [lrepeat $total {}]
    set pairs {}
    foreach count $ratio {
        lappend pairs [expr {$count / 2}]
    }
    set npairs [expr {$total / 2}]
    if {$total % 2} {
        set centre [expr {$total / 2}]
        for {set g 0} {$g < [llength $ratio]} {incr g} {
            if {[lindex $ratio $g] % 2} {
                lset slots $centre $g
            }
        }
    }

    # Pairs from the centre outwards, each to the group furthest behind its
    # share, which spreads every group along the row.
    set given [lrepeat [llength $ratio] 0]
    for {set k 0} {$k < $npairs} {incr k} {
        set best -1
        set lag -1e9
        for {set g 0} {$g < [llength $ratio]} {incr g} {
            set want [lindex $pairs $g]
            if {[lindex $given $g] >= $want} {
                continue
            }
            set behind [expr {double($want) * ($k + 1) / $npairs - [lindex $given $g]}]
            if {$behind > $lag + 1e-12} {
                set lag $behind
                set best $g
            }
        }
        lset given $best [expr {[lindex $given $best] + 1}]
        if {$total % 2} {
            set left [expr {$total / 2 - 1 - $k}]
            set right [expr {$total / 2 + 1 + $k}]
        } else {
            set left [expr {$total / 2 - 1 - $k}]
            set right [expr {$total / 2 + $k}]
        }
        lset slots $left $best
        lset slots $right $best
    }
    return $slots
}

# ABBA for two units a side, ABBABAAB for four, and so on.
proc kirnoise::pair_order {owner units} {
    whole $owner units $units 2
    if {$units % 2} {
        error "$owner: units = $units per side cannot be common centroid in one row\
               (ABBA needs an even count)"
    }
    set slots {}
    for {set k 0} {$k < $units / 2} {incr k} {
        if {$k % 2} {
            lappend slots 1 0 0 1
        } else {
            lappend slots 0 1 1 0
        }
    }
    return $slots
}
