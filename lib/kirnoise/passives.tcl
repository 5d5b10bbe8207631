# CAPACITOR ARRAY AND RESISTOR

# Units of the kit's MIM capacitor on a grid. The bottom plates of each row
# are joined by one sheet of their metal, and the sheets of neighbouring rows
# where both have units. The top plates are joined by a strap in each column
# and a bar across the array, above it or below it. The straps are narrow
# (2 um by default) because top metal over the bottom sheet between units
# adds to the capacitance. A row that is not full lies next to the bar.
proc kirnoise::mimarray {name args} {
    variable described
    set owner kirnoise::mimarray
    set settings [options $owner $args {device mim columns {} group C strap 2.0 bar top} {w l units top bottom}]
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

proc kirnoise::draw_mimarray {name role w l count columns top bottom group strap bar} {
    variable described
    set spec [device $role]
    set cell [unit $role w $w l $l]
    set shapes [dict get $spec shapes]
    set bottommetal [dict get $spec bottom]
    set topmetal [dict get $spec top]
    set plate [draw::union [shapes_of $cell [dict get $shapes bottom]]]
    set dielectric [draw::union [shapes_of $cell [dict get $shapes dielectric]]]
    set topplate {}
    foreach group4 [clusters [shapes_of $cell [dict get $shapes top]]] {
        lassign $group4 a1 b1 a2 b2
        lassign $dielectric d1 e1 d2 e2
        if {$a1 < $d2 && $d1 < $a2 && $b1 < $e2 && $e1 < $b2} {
            set topplate $group4
        }
    }
    if {$topplate eq {}} {
        error "kirnoise: unit $cell has no top plate over its dielectric"
    }
    lassign [shapes_bbox $cell] bx1 by1 bx2 by2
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
