# GUARD RING AND STACKED CELLS

proc kirnoise::guardring {name args} {
    variable described
    set owner kirnoise::guardring
    set settings [options $owner $args \
        {cell {} box {} clearance {} rows 1} {tap net}]
    set tap [dict get $settings tap]
    if {![dict exists [rule taps] $tap]} {
        error "$owner: tap = $tap is not a tap of kit [kit] (known: [join [dict keys [rule taps]] {, }])"
    }
    set net [netname $owner net [dict get $settings net]]
    set rows [whole $owner rows [dict get $settings rows]]
    set clearance [dict get $settings clearance]
    if {$clearance eq {}} {
        set clearance [rule spacing ring_clearance]
    }
    set clearance [length $owner clearance $clearance [rule spacing ring_clearance]]
    set cell [dict get $settings cell]
    set box [dict get $settings box]
    if {($cell eq {}) == ($box eq {})} {
        error "$owner: give either -cell or -box"
    }
    if {$cell ne {}} {
        if {![info exists described($cell)]} {
            error "$owner: cell = $cell was not made by kirnoise"
        }
        set inner [dict get $described($cell) bbox]
    } else {
        if {[llength $box] != 4} {
            error "$owner: box = {$box} needs four numbers x1 y1 x2 y2"
        }
        set inner {}
        foreach key {x1 y1 x2 y2} value $box {
            number $owner box.$key $value
            set steps [expr {$value / [rule grid]}]
            if {abs($steps - round($steps)) > 1e-6} {
                error "$owner: box.$key = $value um is off the [rule grid] um grid"
            }
            lappend inner [expr {int(round($steps))}]
        }
        lassign $inner x1 y1 x2 y2
        if {$x2 <= $x1 || $y2 <= $y1} {
            error "$owner: box = {$box} is empty"
        }
    }
    cellfree $owner $name
    return [build $name {draw_ring $name $cell $inner $tap $net $rows $clearance}]
}

proc kirnoise::draw_ring {name cell inner tap net rows clearance} {
    variable described
    set spec [rule taps $tap]
    set diffusion [dict get $spec diffusion]
    set contact [dict get $spec contact]
    set contactwidth [steps [rule spacing ring_contact]]
    set rowpitch [steps [rule spacing ring_row_pitch]]
    set bandwidth [expr {[steps [rule spacing ring_diffusion]] + ($rows - 1) * $rowpitch}]
    set metalwidth [expr {max($bandwidth, [steps [rule spacing ring_metal]] + ($rows - 1) * $rowpitch)}]
    set pullback [expr {($rows - 1) * $rowpitch / 2 + $contactwidth / 2 + [steps [rule spacing ring_contact_space]]}]
    set ports {}
    if {$cell ne {}} {
        draw::place $cell 0 0 inner
        set ports [dict get $described($cell) ports]
    }

    # Band centre line
    set half [expr {$bandwidth / 2}]
    lassign $inner x1 y1 x2 y2
    set cx1 [expr {$x1 - $clearance - $metalwidth / 2}]
    set cy1 [expr {$y1 - $clearance - $metalwidth / 2}]
    set cx2 [expr {$x2 + $clearance + $metalwidth / 2}]
    set cy2 [expr {$y2 + $clearance + $metalwidth / 2}]
    set mhalf [expr {$metalwidth / 2}]
    set sides [list \
        bottom [list [expr {$cx1 - $half}] [expr {$cy1 - $half}] [expr {$cx2 + $half}] [expr {$cy1 + $half}]] \
        top    [list [expr {$cx1 - $half}] [expr {$cy2 - $half}] [expr {$cx2 + $half}] [expr {$cy2 + $half}]] \
        left   [list [expr {$cx1 - $half}] [expr {$cy1 - $half}] [expr {$cx1 + $half}] [expr {$cy2 + $half}]] \
        right  [list [expr {$cx2 - $half}] [expr {$cy1 - $half}] [expr {$cx2 + $half}] [expr {$cy2 + $half}]]]

    # Diffusion, local interconnect and first metal
    set ringports {}
    dict for {side rect} $sides {
        draw::paint $diffusion {*}$rect
        lassign $rect a1 b1 a2 b2
        if {$side in {bottom top}} {
            set yc [expr {($b1 + $b2) / 2}]
            set metal [list [expr {$cx1 - $mhalf}] [expr {$yc - $mhalf}] [expr {$cx2 + $mhalf}] [expr {$yc + $mhalf}]]
        } else {
            set xc [expr {($a1 + $a2) / 2}]
            set metal [list [expr {$xc - $mhalf}] [expr {$cy1 - $mhalf}] [expr {$xc + $mhalf}] [expr {$cy2 + $mhalf}]]
        }
        draw::paint li {*}$rect
        draw::paint m1 {*}$metal
        lappend ringports [list $net m1 {*}$metal $side $name]
    }

    # Contact rows, pulled back from the corners
    set contacthalf [expr {$contactwidth / 2}]
    set first [expr {-($rows - 1) * $rowpitch / 2}]
    for {set r 0} {$r < $rows} {incr r} {
        set offset [expr {$first + $r * $rowpitch}]
        dict for {side rect} $sides {
            lassign $rect a1 b1 a2 b2
            if {$side in {bottom top}} {
                set yc [expr {($b1 + $b2) / 2 + $offset}]
                set strip [list [expr {$cx1 + $pullback}] [expr {$yc - $contacthalf}] \
                               [expr {$cx2 - $pullback}] [expr {$yc + $contacthalf}]]
            } else {
                set xc [expr {($a1 + $a2) / 2 + $offset}]
                set strip [list [expr {$xc - $contacthalf}] [expr {$cy1 + $pullback}] \
                               [expr {$xc + $contacthalf}] [expr {$cy2 - $pullback}]]
            }
            draw::paint $contact {*}$strip
            draw::paint [rule vias li,m1 type] {*}$strip
        }
    }

    # Bridges from the enclosed cell's edge ports on the ring's net
    foreach port $ports {
        lassign $port pnet metal px1 py1 px2 py2 edge
        if {$pnet ne $net || $edge eq {}} {
            continue
        }
        switch -- $edge {
            left   {set bridge [list $cx1 $py1 $px1 $py2]; set at [list $cx1 [expr {($py1 + $py2) / 2}]]; set dir v}
            right  {set bridge [list $px2 $py1 $cx2 $py2]; set at [list $cx2 [expr {($py1 + $py2) / 2}]]; set dir v}
            bottom {set bridge [list $px1 $cy1 $px2 $py1]; set at [list [expr {($px1 + $px2) / 2}] $cy1]; set dir h}
            top    {set bridge [list $px1 $py2 $px2 $cy2]; set at [list [expr {($px1 + $px2) / 2}] $cy2]; set dir h}
        }
        draw::paint $metal {*}$bridge
        if {$metal ne "m1"} {
            draw::stack m1 $metal {*}$at $dir
        }
    }

    # Well
    set well [dict get $spec well]
    set outer [list [expr {$cx1 - max($half, $mhalf)}] [expr {$cy1 - max($half, $mhalf)}] \
                    [expr {$cx2 + max($half, $mhalf)}] [expr {$cy2 + max($half, $mhalf)}]]
    if {$well ne {}} {
        set grow [steps [rule spacing well_enclosure]]
        lassign $outer o1 o2 o3 o4
        draw::paint $well [expr {$o1 - $grow}] [expr {$o2 - $grow}] [expr {$o3 + $grow}] [expr {$o4 + $grow}]
        set outer [list [expr {$o1 - $grow}] [expr {$o2 - $grow}] [expr {$o3 + $grow}] [expr {$o4 + $grow}]]
    }

    # Supply label on the top side
    set xc [expr {($cx1 + $cx2) / 2}]
    draw::label $net m1 [expr {$xc - 10}] [expr {$cy2 - $mhalf}] [expr {$xc + 10}] [expr {$cy2 + $mhalf}] 1
    relabel $ports $net

    set record [dict create kind guardring name $name tap $tap net $net \
        inner $cell bbox $outer ports [concat $ports $ringports] ringports $ringports units {} \
        ring [list $cx1 $cy1 $cx2 $cy2 $metalwidth]]
    if {$cell ne {}} {
        foreach key {device unit ratio groups centre units rail} {
            if {[dict exists $described($cell) $key]} {
                dict set record $key [dict get $described($cell) $key]
            }
        }
        dict set record enclosed [dict get $described($cell) kind]
    }
    set described($name) $record
    return $name
}

# Cells one above the other, centred on x = 0, first cell at the bottom.
proc kirnoise::stack {name args} {
    variable described
    set owner kirnoise::stack
    set settings [options $owner $args {gap 1.0} {cells}]
    set gap [length $owner gap [dict get $settings gap]]
    set cells [dict get $settings cells]
    if {[llength $cells] == 0} {
        error "$owner: cells is empty"
    }
    foreach cell $cells {
        if {![info exists described($cell)]} {
            error "$owner: cell $cell was not made by kirnoise"
        }
    }
    cellfree $owner $name
    return [build $name {
        set cursor 0
        set ports {}
        set boxes {}
        set units {}
        set index 0
        foreach cell $cells {
            lassign [dict get $described($cell) bbox] x1 y1 x2 y2
            set dx [expr {-(($x1 + $x2) / 2)}]
            set dy [expr {$cursor - $y1}]
            draw::place $cell $dx $dy row_$index
            foreach port [dict get $described($cell) ports] {
                lassign $port pnet metal p1 p2 p3 p4 edge
                lappend ports [list $pnet $metal {*}[draw::shift [list $p1 $p2 $p3 $p4] $dx $dy] \
                                   $edge {*}[lrange $port 7 end]]
            }
            lappend boxes [draw::shift [list $x1 $y1 $x2 $y2] $dx $dy]
            foreach unit [dict get $described($cell) units] {
                dict set unit row $index
                dict set unit cell $cell
                lappend units $unit
            }
            set cursor [expr {$dy + $y2 + $gap}]
            incr index
        }
        relabel $ports
        set described($name) [dict create kind stack name $name cells $cells \
            ports $ports bbox [draw::union $boxes] units $units]
        set name
    }]
}
