# CAPACITOR ARRAY AND RESISTOR

# Units of the kit's MIM capacitor on a grid. The bottom plates of each row
# are joined by one sheet of their metal, and the sheets of neighbouring rows
# where both have units. The top plates are joined by a strap in each column
# and a bar across the array, above it or below it. The straps are narrow
# (2 um by default) because top metal over the bottom sheet between units
# adds to the capacitance. A row that is not full lies next to the bar.
# The MIM role of -device, with -w and -l checked against its limits
proc kirnoise::mim_role {owner settings} {
    set role [dict get $settings device]
    set spec [device $role]
    if {[dict get $spec class] ne "mim"} {
        error "$owner: device = $role is not a MIM capacitor"
    }
    set model [dict get $spec model]
    foreach key {w l} {
        length $owner $key [dict get $settings $key] \
            [dict get $spec ${key}min] [dict get $spec ${key}max] $model
    }
    return $role
}

proc kirnoise::mimarray {name args} {
    variable described
    set owner kirnoise::mimarray
    set settings [options $owner $args {device mim columns {} group C strap 2.0 bar top} {w l units top bottom}]
    set role [mim_role $owner $settings]
    set spec [device $role]
    set count [whole $owner units [dict get $settings units]]
    set columns [dict get $settings columns]
    if {$columns eq {}} {
        set columns [expr {int(ceil(sqrt($count)))}]
    }
    set columns [whole $owner columns $columns]
    set columns [expr {min($columns, $count)}]
    set top [netname $owner top [dict get $settings top]]
    set bottom [netname $owner bottom [dict get $settings bottom]]
    set strap [length $owner strap [dict get $settings strap] \
        [rule metals [dict get $spec top] width]]
    set bar [dict get $settings bar]
    if {$bar ni {top bottom}} {
        error "$owner: bar = $bar is neither top nor bottom"
    }
    cellfree $owner $name
    return [build $name {
        draw_mimarray $name $role [dict get $settings w] [dict get $settings l] \
            $count $columns $top $bottom [dict get $settings group] $strap $bar
    }]
}

# A MIM unit's bottom plate, dielectric and top plate, the top-metal pads
# of its bottom plate (the generator's contact at the side) and its box.
proc kirnoise::mim_geometry {role cell} {
    set shapes [dict get [device $role] shapes]
    set plate [draw::union [shapes_of $cell [dict get $shapes bottom]]]
    set dielectric [draw::union [shapes_of $cell [dict get $shapes dielectric]]]
    lassign $dielectric d1 e1 d2 e2
    set topplate {}
    set contacts {}
    foreach group4 [clusters [shapes_of $cell [dict get $shapes top]]] {
        lassign $group4 a1 b1 a2 b2
        if {$a1 < $d2 && $d1 < $a2 && $b1 < $e2 && $e1 < $b2} {
            set topplate $group4
        } else {
            lappend contacts $group4
        }
    }
    if {$topplate eq {}} {
        error "kirnoise: unit $cell has no top plate over its dielectric"
    }
    return [dict create plate $plate dielectric $dielectric top $topplate \
                contacts $contacts bbox [shapes_bbox $cell]]
}

proc kirnoise::draw_mimarray {name role w l count columns top bottom group strap bar} {
    variable described
    set spec [device $role]
    set cell [unit $role w $w l $l]
    set bottommetal [dict get $spec bottom]
    set topmetal [dict get $spec top]
    set geometry [mim_geometry $role $cell]
    set plate [dict get $geometry plate]
    set dielectric [dict get $geometry dielectric]
    set topplate [dict get $geometry top]
    lassign [dict get $geometry bbox] bx1 by1 bx2 by2
    set gap [steps [rule spacing mim_gap]]
    set pitchx [expr {$bx2 - $bx1 + $gap}]
    set pitchy [expr {$by2 - $by1 + $gap}]
    set rows [expr {int(ceil(double($count) / $columns))}]

    set records {}
    set plates {}
    set tops {}
    set boxes {}
    for {set k 0} {$k < $count} {incr k} {
        set row [expr {$k / $columns}]
        set column [expr {$k % $columns}]
        set x [expr {$column * $pitchx - $bx1}]
        if {$bar eq "top"} {
            set y [expr {$row * $pitchy - $by1}]
        } else {
            set y [expr {($rows - 1 - $row) * $pitchy - $by1}]
        }
        set instance [draw::place $cell $x $y unit_$k]
        dict lappend plates $row [draw::shift $plate $x $y]
        lappend tops [list $column [draw::shift $topplate $x $y]]
        lappend boxes [draw::shift [list $bx1 $by1 $bx2 $by2] $x $y]
        set centre [draw::shift $dielectric $x $y]
        lappend records [dict create name $instance group $group position $k \
            row $row column $column \
            x [format %.3f [um [expr {([lindex $centre 0] + [lindex $centre 2]) / 2.0}]]] \
            y [format %.3f [um [expr {([lindex $centre 1] + [lindex $centre 3]) / 2.0}]]] \
            top $top bottom $bottom model [dict get $spec model] w $w l $l]
    }

    # Bottom plates, a sheet per row joined to the next row where both have units
    set sheets {}
    for {set row 0} {$row < $rows} {incr row} {
        set sheet [draw::union [dict get $plates $row]]
        draw::paint $bottommetal {*}$sheet
        if {$row > 0} {
            lassign [lindex $sheets end] a1 b1 a2 b2
            lassign $sheet c1 d1 c2 d2
            draw::paint $bottommetal [expr {max($a1, $c1)}] [expr {min($b2, $d2)}] \
                [expr {min($a2, $c2)}] [expr {max($b1, $d1)}]
        }
        lappend sheets $sheet
    }
    set first [lindex $sheets 0]
    draw::label $bottom $bottommetal [expr {[lindex $first 0] + 10}] [expr {[lindex $first 1] + 10}] \
        [expr {[lindex $first 0] + 30}] [expr {[lindex $first 1] + 30}] 1

    # Top plates: a strap per column and a bar across the array
    set strapgap [steps [rule spacing mim_strap_gap]]
    set barwidth [expr {2 * [steps [rule metals $topmetal width]]}]
    lassign [draw::union $boxes] ux1 uy1 ux2 uy2
    if {$bar eq "top"} {
        set bary1 [expr {$uy2 + $strapgap}]
        set bary2 [expr {$bary1 + $barwidth}]
    } else {
        set bary2 [expr {$uy1 - $strapgap}]
        set bary1 [expr {$bary2 - $barwidth}]
    }
    for {set c 0} {$c < $columns} {incr c} {
        set members {}
        foreach entry $tops {
            if {[lindex $entry 0] == $c} {
                lappend members [lindex $entry 1]
            }
        }
        lassign [draw::union $members] s1 s2 s3 s4
        set half [expr {min($strap, $s3 - $s1) / 2}]
        set middle [expr {($s1 + $s3) / 2}]
        if {$bar eq "top"} {
            draw::paint $topmetal [expr {$middle - $half}] $s2 [expr {$middle + $half}] $bary2
        } else {
            draw::paint $topmetal [expr {$middle - $half}] $bary1 [expr {$middle + $half}] $s4
        }
    }
    draw::paint $topmetal $ux1 $bary1 $ux2 $bary2
    draw::label $top $topmetal [expr {$ux1 + 10}] $bary1 [expr {$ux1 + 30}] $bary2 1

    set bbox [draw::union [concat $boxes [list [list $ux1 $bary1 $ux2 $bary2]] $sheets]]
    set ports [list [list $top $topmetal $ux1 $bary1 $ux2 $bary2 $bar $name]]
    foreach sheet $sheets {
        lappend ports [list $bottom $bottommetal {*}$sheet bottom $name]
    }
    set described($name) [dict create kind mimarray name $name device [dict get $spec model] \
        unit [list w $w l $l] units $records ports $ports bbox $bbox \
        groups [list $group] centre [format %.3f [um [expr {($ux1 + $ux2) / 2.0}]]]]
    return $name
}

# The two first-metal terminals of a resistor unit, top one first.
proc kirnoise::resistor_terminals {cell spec} {
    set terminals [clusters [shapes_of $cell [dict get $spec shapes metal]]]
    if {[llength $terminals] != 2} {
        error "kirnoise: unit $cell has [llength $terminals] first-metal terminals, not 2"
    }
    return [lsort -integer -decreasing -index 1 $terminals]
}

# One resistor of the kit's generator, ends on first metal, first end at the top.
proc kirnoise::resistor {name args} {
    variable described
    set owner kirnoise::resistor
    set settings [options $owner $args {device res_high_po_0p35 body {} group R} {l ends}]
    set role [dict get $settings device]
    set spec [device $role]
    if {[dict get $spec class] ne "resistor"} {
        error "$owner: device = $role is not a resistor"
    }
    set l [dict get $settings l]
    length $owner l $l [dict get $spec lmin] {} [dict get $spec model]
    set ends [dict get $settings ends]
    if {[llength $ends] != 2} {
        error "$owner: ends = {$ends} needs two nets, top end first"
    }
    foreach net $ends {
        netname $owner ends $net
    }
    set body [dict get $settings body]
    if {$body eq {}} {
        set body [dict get [device nmos] rail]
    }
    netname $owner body $body
    cellfree $owner $name
    return [build $name {
        set cell [unit $role w [dict get $spec width] l $l]
        draw::place $cell 0 0 unit_0
        set terminals [resistor_terminals $cell $spec]
        set ports {}
        foreach net $ends terminal $terminals edge {top bottom} {
            lappend ports [list $net [dict get $spec terminal] {*}$terminal $edge $name]
            draw::label $net [dict get $spec terminal] {*}$terminal 1
        }
        set described($name) [dict create kind resistor name $name device [dict get $spec model] \
            unit [list w [dict get $spec width] l $l] groups [list [dict get $settings group]] \
            units [list [dict create name unit_0 group [dict get $settings group] position 0 x 0.000 \
                top [lindex $ends 0] bottom [lindex $ends 1] body $body \
                model [dict get $spec model] w [dict get $spec width] l $l]] \
            ports $ports bbox [shapes_bbox $cell] centre 0.000]
        set name
    }]
}

# Resistors of one kind side by side at the generator's own spacing, joined
# in series on first metal. The first net is the top end of the leftmost
# segment, and the joins alternate between the bottom and the top ends.
proc kirnoise::resistorchain {name args} {
    variable described
    set owner kirnoise::resistorchain
    set settings [options $owner $args {device res_xhigh_po_0p35 body {} groups {}} {l nets}]
    set role [dict get $settings device]
    set spec [device $role]
    if {[dict get $spec class] ne "resistor"} {
        error "$owner: device = $role is not a resistor"
    }
    set nets [dict get $settings nets]
    if {[llength $nets] < 3} {
        error "$owner: nets = {$nets} needs at least three nets, two segments"
    }
    foreach net $nets {
        netname $owner nets $net
    }
    set count [expr {[llength $nets] - 1}]
    set lengths [dict get $settings l]
    if {[llength $lengths] == 1} {
        set lengths [lrepeat $count $lengths]
    }
    if {[llength $lengths] != $count} {
        error "$owner: l = {[dict get $settings l]} needs one length, or one for each of the $count segments"
    }
    foreach l $lengths {
        length $owner l $l [dict get $spec lmin] {} [dict get $spec model]
    }
    set groups [dict get $settings groups]
    if {$groups eq {}} {
        for {set k 0} {$k < $count} {incr k} {
            lappend groups R$k
        }
    }
    if {[llength $groups] != $count} {
        error "$owner: groups = {$groups} needs one name for each of the $count segments"
    }
    set body [dict get $settings body]
    if {$body eq {}} {
        set body [dict get [device nmos] rail]
    }
    netname $owner body $body
    cellfree $owner $name
    return [build $name {draw_resistorchain $name $role $lengths $nets $groups $body}]
}

proc kirnoise::draw_resistorchain {name role lengths nets groups body} {
    variable described
    set spec [device $role]
    set width [dict get $spec width]
    set gap [steps [dict get $spec gap]]
    set metal [dict get $spec terminal]

    # Segments left to right, each with its top and bottom terminal
    set cursor 0
    set boxes {}
    set ends {}
    set records {}
    set k 0
    foreach l $lengths {
        set cell [unit $role w $width l $l]
        lassign [shapes_bbox $cell] bx1 by1 bx2 by2
        set x [expr {$cursor - $bx1}]
        set instance [draw::place $cell $x 0 unit_$k]
        set terminals [resistor_terminals $cell $spec]
        lappend ends [lmap terminal $terminals {draw::shift $terminal $x 0}]
        lappend boxes [list [expr {$x + $bx1}] $by1 [expr {$x + $bx2}] $by2]
        if {$k % 2} {
            lassign [list [lindex $nets [expr {$k + 1}]] [lindex $nets $k]] upper lower
        } else {
            lassign [list [lindex $nets $k] [lindex $nets [expr {$k + 1}]]] upper lower
        }
        lappend records [dict create name $instance group [lindex $groups $k] position $k \
            x [format %.3f [um $x]] top $upper bottom $lower body $body \
            model [dict get $spec model] w $width l $l]
        set cursor [expr {$x + $bx2 + $gap}]
        incr k
    }

    # Joins, bottom then top, each as tall as the shorter terminal and
    # reaching the end of the longer segment
    set ports {}
    for {set k 0} {$k < [llength $lengths] - 1} {incr k} {
        set side [expr {$k % 2 ? 0 : 1}]
        lassign [lindex $ends $k $side] a1 b1 a2 b2
        lassign [lindex $ends [expr {$k + 1}] $side] c1 d1 c2 d2
        set height [expr {min($b2 - $b1, $d2 - $d1)}]
        if {$side == 0} {
            set y2 [expr {max($b2, $d2)}]
            set y1 [expr {$y2 - $height}]
            draw::paint $metal $a1 $b1 $a2 $y2
            draw::paint $metal $c1 $d1 $c2 $y2
        } else {
            set y1 [expr {min($b1, $d1)}]
            set y2 [expr {$y1 + $height}]
            draw::paint $metal $a1 $y1 $a2 $b2
            draw::paint $metal $c1 $y1 $c2 $d2
        }
        draw::paint $metal $a1 $y1 $c2 $y2
        set net [lindex $nets [expr {$k + 1}]]
        draw::label $net $metal $a1 $y1 $c2 $y2
        lappend ports [list $net $metal $a1 $y1 $c2 $y2 {} $name]
    }

    # Chain ends
    set last [expr {[llength $lengths] - 1}]
    set lastside [expr {$last % 2 ? 0 : 1}]
    foreach net [list [lindex $nets 0] [lindex $nets end]] terminal \
            [list [lindex $ends 0 0] [lindex $ends $last $lastside]] \
            edge [list top [expr {$lastside ? "bottom" : "top"}]] {
        draw::label $net $metal {*}$terminal 1
        lappend ports [list $net $metal {*}$terminal $edge $name]
    }

    set bbox [draw::union $boxes]
    set described($name) [dict create kind resistorchain name $name device [dict get $spec model] \
        unit [list w $width l $lengths] groups $groups units $records ports $ports \
        bbox $bbox centre [format %.3f [um [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]]]]
    return $name
}

# INTERLEAVED CAPACITOR ARRAY

# Groups of MIM units in whole columns, ordered about the array centre, in a
# ring of dummy units at the same pitch. Each group leaves on its own side,
# its top plates up one metal over the dummy row, its bottom plates down one
# metal under it, to two bars outside the ring.
proc kirnoise::caparray {name args} {
    set owner kirnoise::caparray
    set settings [options $owner $args {device mim rows {} sides {} strap 2.0} \
        {w l groups top bottom dummy}]
    set role [mim_role $owner $settings]
    set spec [device $role]
    set groups [caparray_groups $owner [dict get $settings groups]]
    set names [dict keys $groups]
    set top [caparray_nets $owner top [dict get $settings top] $names]
    set bottom [caparray_nets $owner bottom [dict get $settings bottom] $names]
    set dummy [netname $owner dummy [dict get $settings dummy]]
    set used [dict create $dummy dummy]
    foreach group $names {
        foreach plate {top bottom} {
            set net [dict get [set $plate] $group]
            if {[dict exists $used $net]} {
                error "$owner: $plate = $net of group $group is also the net of\
                       [dict get $used $net]; every plate and the dummy ring need their own net"
            }
            dict set used $net "$plate of group $group"
        }
    }
    set rows [dict get $settings rows]
    if {$rows ne {}} {
        set rows [whole $owner rows $rows]
    }
    set candidates [caparray_rows $owner $groups $rows]
    set sides [caparray_sides $owner [dict get $settings sides] $names]
    set strap [length $owner strap [dict get $settings strap] \
        [rule metals [dict get $spec top] width]]
    cellfree $owner $name
    return [build $name {
        draw_caparray $name $role [dict get $settings w] [dict get $settings l] \
            $groups $candidates $sides $top $bottom $dummy $strap
    }]
}

# Group names and unit counts, in the order given.
proc kirnoise::caparray_groups {owner list} {
    if {[llength $list] == 0 || [llength $list] % 2} {
        error "$owner: groups = {$list} needs pairs of a group name and a unit count"
    }
    set groups [dict create]
    foreach {group count} $list {
        netname $owner groups $group
        if {$group eq "dummy"} {
            error "$owner: groups = {$list} uses the name dummy, which the ring's units carry"
        }
        if {[dict exists $groups $group]} {
            error "$owner: groups = {$list} names group $group twice"
        }
        dict set groups $group [whole $owner groups $count]
    }
    return $groups
}

# One net for each group, as a list of group and net.
proc kirnoise::caparray_nets {owner key list names} {
    if {[llength $list] % 2} {
        error "$owner: $key = {$list} needs pairs of a group name and a net"
    }
    set nets [dict create]
    foreach {group net} $list {
        if {$group ni $names} {
            error "$owner: $key = {$list} names $group, which is not a group ([join $names {, }])"
        }
        dict set nets $group [netname $owner $key $net]
    }
    foreach group $names {
        if {![dict exists $nets $group]} {
            error "$owner: $key = {$list} has no net for group $group"
        }
    }
    return $nets
}

# The row counts that let every group fill whole columns with at most one
# group on an odd column count, the only one that may take the centre.
proc kirnoise::caparray_rows {owner groups rows} {
    set counts [dict values $groups]
    if {$rows ne {}} {
        set tries [list $rows]
    } else {
        set tries {}
        for {set r 1} {$r <= [tcl::mathfunc::max {*}$counts]} {incr r} {
            lappend tries $r
        }
    }
    set feasible {}
    set reasons {}
    foreach r $tries {
        set partial {}
        set odd {}
        dict for {group count} $groups {
            if {$count % $r} {
                lappend partial "$group has $count"
            } elseif {($count / $r) % 2} {
                lappend odd $group [expr {$count / $r}]
            }
        }
        set rowword [expr {$r == 1 ? "row" : "rows"}]
        if {$partial ne {}} {
            lappend reasons "units that do not fill whole columns of $r $rowword\
                             ([join $partial {, }])"
        } elseif {[llength $odd] > 2} {
            lappend reasons "with $r $rowword, groups [join [dict keys $odd] {, }]\
                             have an odd column count ([join [dict values $odd] {, }]),\
                             and at most one group may"
        } else {
            lappend feasible $r
        }
    }
    if {$feasible ne {}} {
        return $feasible
    }
    if {$rows eq {}} {
        set reasons [lmap reason $reasons {
            if {[string match units* $reason]} continue
            set reason
        }]
    }
    error "$owner: groups = {$groups} cannot interleave about the centre: [join $reasons {; }]"
}

# The side, south or north, where each group's bars lie. One group a side,
# so that no group's wiring passes another group's plates.
proc kirnoise::caparray_sides {owner list names} {
    if {$list eq {}} {
        if {[llength $names] > 2} {
            error "$owner: groups [join $names {, }] need more than two sides; the array\
                   has a south and a north side, one group each"
        }
        foreach group $names side {south north} {
            if {$group ne {}} {
                lappend list $group $side
            }
        }
    }
    if {[llength $list] % 2} {
        error "$owner: sides = {$list} needs pairs of a group name and south or north"
    }
    set sides [dict create]
    foreach {group side} $list {
        if {$group ni $names} {
            error "$owner: sides = {$list} names $group, which is not a group ([join $names {, }])"
        }
        if {$side ni {south north}} {
            error "$owner: sides = {$list} gives $group the side $side, neither south nor north"
        }
        dict for {other taken} $sides {
            if {$taken eq $side && $other ne $group} {
                error "$owner: sides = {$list} puts groups $other and $group both on\
                       the $side side; a side takes one group"
            }
        }
        dict set sides $group $side
    }
    foreach group $names {
        if {![dict exists $sides $group]} {
            error "$owner: sides = {$list} has no side for group $group"
        }
    }
    return $sides
}

# A box of a unit placed at (x, y), mirrored left to right when asked.
proc kirnoise::unit_box {box x y mirrored} {
    lassign $box x1 y1 x2 y2
    if {$mirrored} {
        return [list [expr {$x - $x2}] [expr {$y + $y1}] [expr {$x - $x1}] [expr {$y + $y2}]]
    }
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc kirnoise::box_centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [format %.3f [um [expr {($x1 + $x2) / 2.0}]]] \
                 [format %.3f [um [expr {($y1 + $y2) / 2.0}]]]]
}

proc kirnoise::draw_caparray {name role w l groups candidates sides top bottom dummy strap} {
    variable described
    set spec [device $role]
    set cell [unit $role w $w l $l]
    set bottommetal [dict get $spec bottom]
    set topmetal [dict get $spec top]
    set stack [rule stack]
    set lowermetal [lindex $stack [expr {[lsearch -exact $stack $bottommetal] - 1}]]
    set uppermetal [lindex $stack [expr {[lsearch -exact $stack $topmetal] + 1}]]
    set geometry [mim_geometry $role $cell]
    lassign [dict get $geometry plate] p1 q1 p2 q2
    lassign [dict get $geometry dielectric] d1 e1 d2 e2
    lassign [dict get $geometry top] t1 u1 t2 u2
    lassign [dict get $geometry bbox] bx1 by1 bx2 by2

    # Pitch: the bottom plate of a neighbour is unrelated metal to a unit's
    # dielectric, which the kit keeps further away than two units of one plate
    set margin [expr {min($d1 - $p1, $p2 - $d2, $e1 - $q1, $q2 - $e2)}]
    set gap [expr {max([steps [rule spacing mim_gap]],
                       [steps [rule spacing mim_unrelated_m3]] - $margin)}]
    set pitchx [expr {$bx2 - $bx1 + $gap}]
    set pitchy [expr {$by2 - $by1 + $gap}]

    # The most square core of the row counts that interleave
    set total [tcl::mathop::+ {*}[dict values $groups]]
    set rows {}
    set best {}
    foreach r $candidates {
        set columns [expr {$total / $r}]
        set skew [expr {abs(log(double($columns * $pitchx - $gap) / ($r * $pitchy - $gap)))}]
        if {$best eq {} || $skew < $best - 1e-9} {
            set best $skew
            set rows $r
        }
    }
    set names [dict keys $groups]
    set counts [lmap group $names {expr {[dict get $groups $group] / $rows}}]
    set order [lmap slot [centroid_order kirnoise::caparray $counts] {lindex $names $slot}]
    set columns [llength $order]

    # The generator's contact to the bottom plate lies on one side of the
    # unit, in top metal. Each column turns it towards a unit of its own
    # group or towards the ring, mirrored about the centre, and a centre
    # column alternates row by row so that its group keeps the centre.
    set facing {}
    for {set k 0} {$k < $columns} {incr k} {
        set group [lindex $order $k]
        set west [expr {$k == 0 || [lindex $order [expr {$k - 1}]] eq $group}]
        set east [expr {$k == $columns - 1 || [lindex $order [expr {$k + 1}]] eq $group}]
        if {2 * $k + 1 == $columns} {
            lappend facing alternate
        } elseif {2 * $k + 1 > $columns} {
            lappend facing [expr {$east || !$west ? "east" : "west"}]
        } else {
            lappend facing [expr {$west || !$east ? "west" : "east"}]
        }
    }
    set contactwest [expr {[llength [dict get $geometry contacts]] > 0 &&
                           [lindex [dict get $geometry contacts] 0 0] < $d1}]

    # Units: core columns 1 to columns and rows 1 to rows, the ring around
    set records {}
    set units [dict create]
    set lastcolumn [expr {$columns + 1}]
    set lastrow [expr {$rows + 1}]
    set k 0
    set j 0
    for {set row 0} {$row <= $lastrow} {incr row} {
        for {set column 0} {$column <= $lastcolumn} {incr column} {
            set ring [expr {$row == 0 || $row == $lastrow || $column == 0 || $column == $lastcolumn}]
            if {$ring} {
                set group dummy
                set side [expr {2 * $column + 1 > $columns + 2 ? "east" : "west"}]
                set unitname dummy_$j
                incr j
            } else {
                set group [lindex $order [expr {$column - 1}]]
                set side [lindex $facing [expr {$column - 1}]]
                if {$side eq "alternate"} {
                    set side [expr {$row % 2 ? "east" : "west"}]
                }
                set unitname unit_$k
                incr k
            }
            set mirrored [expr {($side eq "west") != $contactwest}]
            set x [expr {$column * $pitchx - $bx1}]
            set y [expr {$row * $pitchy - $by1}]
            draw::place $cell $x $y $unitname [expr {$mirrored ? "0h" : "0"}]
            dict set units $row,$column [dict create x $x y $y mirrored $mirrored group $group]
            lassign [box_centre [unit_box [list $d1 $e1 $d2 $e2] $x $y $mirrored]] xc yc
            set net [expr {$ring ? $dummy : [dict get $top $group]}]
            set other [expr {$ring ? $dummy : [dict get $bottom $group]}]
            lappend records [dict create name $unitname group $group position $column \
                row $row column $column x $xc y $yc top $net bottom $other \
                model [dict get $spec model] w $w l $l]
        }
    }
    set records [concat [lsearch -all -inline -not -index 3 $records dummy] \
                        [lsearch -all -inline -index 3 $records dummy]]
    set ringbox [list 0 0 [expr {($columns + 2) * $pitchx - $gap}] [expr {($rows + 2) * $pitchy - $gap}]]
    lassign $ringbox rx1 ry1 rx2 ry2

    # Dummy ring: each unit's top plate joined to its own contact, the
    # bottom plates joined across the gaps around the ring
    set bridge [expr {min($u2 - $u1, 2 * $strap)}]
    for {set row 0} {$row <= $lastrow} {incr row} {
        for {set column 0} {$column <= $lastcolumn} {incr column} {
            set unit [dict get $units $row,$column]
            if {[dict get $unit group] ne "dummy"} {
                continue
            }
            dict with unit {
                foreach contact [dict get $geometry contacts] {
                    lassign $contact c1 -> c2
                    set reach [expr {$c1 > $t2 ? [list [expr {$t2 - 1}] [expr {$c1 + 1}]]
                                               : [list [expr {$c2 - 1}] [expr {$t1 + 1}]]}]
                    set middle [expr {($u1 + $u2) / 2}]
                    draw::paint $topmetal {*}[unit_box [list [lindex $reach 0] [expr {$middle - $bridge / 2}] \
                        [lindex $reach 1] [expr {$middle + $bridge / 2}]] $x $y $mirrored]
                }
                foreach {dr dc} {0 1 1 0} {
                    set next [expr {$row + $dr}],[expr {$column + $dc}]
                    if {![dict exists $units $next] || [dict get $units $next group] ne "dummy"} {
                        continue
                    }
                    set a [unit_box [list $p1 $q1 $p2 $q2] $x $y $mirrored]
                    set b [unit_box [list $p1 $q1 $p2 $q2] [dict get $units $next x] \
                               [dict get $units $next y] [dict get $units $next mirrored]]
                    if {$dc} {
                        draw::paint $bottommetal [lindex $a 2] [expr {max([lindex $a 1], [lindex $b 1])}] \
                            [lindex $b 0] [expr {min([lindex $a 3], [lindex $b 3])}]
                    } else {
                        draw::paint $bottommetal [expr {max([lindex $a 0], [lindex $b 0])}] [lindex $a 3] \
                            [expr {min([lindex $a 2], [lindex $b 2])}] [lindex $b 1]
                    }
                }
            }
        }
    }
    set corner [unit_box [list $t1 $u1 $t2 $u2] [dict get $units 0,0 x] [dict get $units 0,0 y] \
                    [dict get $units 0,0 mirrored]]
    lassign $corner a1 b1 a2 b2
    set ma [expr {($a1 + $a2) / 2}]
    set mb [expr {($b1 + $b2) / 2}]
    draw::label $dummy $topmetal [expr {$ma - 20}] [expr {$mb - 20}] [expr {$ma + 20}] [expr {$mb + 20}] 1
    set ports {}
    foreach place [list 0,0 0,$lastcolumn $lastrow,0 $lastrow,$lastcolumn] {
        set unit [dict get $units $place]
        lappend ports [list $dummy $topmetal {*}[unit_box [list $t1 $u1 $t2 $u2] [dict get $unit x] \
                          [dict get $unit y] [dict get $unit mirrored]] {} $name]
    }

    # Bars outside the ring: the top bar next to it, the bottom bar beyond
    set strapgap [steps [rule spacing mim_strap_gap]]
    set upperwidth [steps [rule metals $uppermetal width]]
    set topbar [expr {max(2 * $upperwidth, $strap)}]
    set bottombar [expr {max(2 * [steps [rule metals $bottommetal width]], $strap)}]
    set bars [dict create]
    dict for {group side} $sides {
        if {$side eq "south"} {
            set a2 [expr {$ry1 - $strapgap}]
            set a1 [expr {$a2 - $topbar}]
            set b2 [expr {$a1 - $strapgap}]
            set b1 [expr {$b2 - $bottombar}]
            set edge bottom
        } else {
            set a1 [expr {$ry2 + $strapgap}]
            set a2 [expr {$a1 + $topbar}]
            set b1 [expr {$a2 + $strapgap}]
            set b2 [expr {$b1 + $bottombar}]
            set edge top
        }
        dict set bars $group [list $a1 $a2 $b1 $b2]
        draw::paint $uppermetal $rx1 $a1 $rx2 $a2
        draw::paint $bottommetal $rx1 $b1 $rx2 $b2
        set net [dict get $top $group]
        draw::label $net $uppermetal $rx1 $a1 [expr {$rx1 + $topbar}] $a2 1
        lappend ports [list $net $uppermetal $rx1 $a1 $rx2 $a2 $edge $name]
        set net [dict get $bottom $group]
        draw::label $net $bottommetal $rx1 $b1 [expr {$rx1 + $bottombar}] $b2 1
        lappend ports [list $net $bottommetal $rx1 $b1 $rx2 $b2 $edge $name]
    }

    # Core columns: bottom plates on their own metal along the column, top
    # plates on a narrow strap, both leaving through the dummy row of the
    # group's side
    set track [steps [rule spacing track_width]]
    set viasize [steps [rule vias $topmetal,$uppermetal size]]
    set inset [steps [rule vias $lowermetal,$bottommetal size]]
    set contact [lindex [dict get $geometry contacts] 0]
    for {set column 1} {$column <= $columns} {incr column} {
        set group [lindex $order [expr {$column - 1}]]
        set first [dict get $units 1,$column]
        set last [dict get $units $rows,$column]
        set plates {}
        set spans {}
        for {set row 1} {$row <= $rows} {incr row} {
            set unit [dict get $units $row,$column]
            lappend plates [unit_box [list $p1 $q1 $p2 $q2] [dict get $unit x] [dict get $unit y] \
                                [dict get $unit mirrored]]
            lappend spans [unit_box [list $t1 $u1 $t2 $u2] [dict get $unit x] [dict get $unit y] \
                               [dict get $unit mirrored]]
        }
        draw::paint $bottommetal {*}[draw::union $plates]

        # Strap on the top plate that every unit of the column shares
        set left [tcl::mathfunc::max {*}[lmap span $spans {lindex $span 0}]]
        set right [tcl::mathfunc::min {*}[lmap span $spans {lindex $span 2}]]
        if {$right - $left < max($viasize, [steps [rule metals $topmetal width]])} {
            error "kirnoise::caparray: w = $w um leaves column $column too little top plate\
                   common to its units for a strap"
        }
        set middle [expr {($left + $right) / 2}]
        set half [expr {min($strap, $right - $left) / 2}]

        # Escape of both plates at the end unit on the group's side. The via
        # up lies between the end unit's top plate and the dummy's, off the
        # dielectric: where it covers the cap contact, the flattened copy
        # loses the contact and the plate floats. It keeps the strap gap
        # from the dummy's wide plate.
        lassign [dict get $bars $group] a1 a2 b1 b2
        set bary [expr {($b1 + $b2) / 2}]
        set reach [expr {$pitchy - ($u2 - $u1) - $strapgap - $viasize / 2}]
        if {$reach < $viasize / 2} {
            error "kirnoise::caparray: the gap between top plates leaves no room for a via to $uppermetal"
        }
        if {[dict get $sides $group] eq "south"} {
            set end $first
            set topy [expr {[lindex $spans 0 1] - $reach}]
            set bottomy [expr {[dict get $end y] + $q1 + $inset}]
            draw::paint $uppermetal [expr {$middle - $upperwidth / 2}] $a1 \
                [expr {$middle + $upperwidth / 2}] [expr {$topy + $upperwidth}]
        } else {
            set end $last
            set topy [expr {[lindex $spans end 3] + $reach}]
            set bottomy [expr {[dict get $end y] + $q2 - $inset}]
            draw::paint $uppermetal [expr {$middle - $upperwidth / 2}] [expr {$topy - $upperwidth}] \
                [expr {$middle + $upperwidth / 2}] $a2
        }
        draw::paint $topmetal [expr {$middle - $half}] [expr {min($topy, [lindex $spans 0 1])}] \
            [expr {$middle + $half}] [expr {max($topy, [lindex $spans end 3])}]
        draw::via $topmetal $uppermetal $middle $topy v v
        if {$contact ne {}} {
            set inner [expr {[lindex $contact 0] > $d2 ? ($d2 + [lindex $contact 0]) / 2
                                                       : ($d1 + [lindex $contact 2]) / 2}]
        } else {
            set inner [expr {($d2 + $p2) / 2}]
        }
        set bottomx [expr {[dict get $end mirrored] ? [dict get $end x] - $inner : [dict get $end x] + $inner}]
        draw::via $lowermetal $bottommetal $bottomx $bottomy v h
        draw::via $lowermetal $bottommetal $bottomx $bary v v
        draw::paint $lowermetal [expr {$bottomx - $track / 2}] $bottomy \
            [expr {$bottomx + $track / 2}] $bary
    }

    set bbox $ringbox
    dict for {group bar} $bars {
        lassign $bar a1 a2 b1 b2
        set bbox [draw::union [list $bbox [list $rx1 $a1 $rx2 $a2] [list $rx1 $b1 $rx2 $b2]]]
    }
    set described($name) [dict create kind caparray name $name device [dict get $spec model] \
        unit [list w $w l $l] units $records ports $ports bbox $bbox groups $names \
        ratio $groups rows $rows order $order \
        centre [box_centre $ringbox]]
    return $name
}
