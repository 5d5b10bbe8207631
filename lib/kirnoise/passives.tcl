# CAPACITOR ARRAY AND RESISTOR

# Units of the kit's MIM capacitor on a grid. The bottom plates are joined
# by one sheet of their metal, the top plates by a strap in each column and
# a bar above the array. The straps are narrow (2 um by default) because
# top metal over the bottom sheet between units adds to the capacitance.
proc kirnoise::mimarray {name args} {
    variable described
    set owner kirnoise::mimarray
    set settings [options $owner $args {device mim columns {} group C strap 2.0} {w l units top bottom}]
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
    cellfree $owner $name
    return [build $name {
        draw_mimarray $name $role [dict get $settings w] [dict get $settings l] \
            $count $columns $top $bottom [dict get $settings group] $strap
    }]
}

proc kirnoise::draw_mimarray {name role w l count columns top bottom group strap} {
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
        set y [expr {$row * $pitchy - $by1}]
        set instance [draw::place $cell $x $y unit_$k]
        lappend plates [draw::shift $plate $x $y]
        lappend tops [list $column [draw::shift $topplate $x $y]]
        lappend boxes [draw::shift [list $bx1 $by1 $bx2 $by2] $x $y]
        set centre [draw::shift $dielectric $x $y]
        lappend records [dict create name $instance group $group position $k \
            row $row column $column \
            x [format %.3f [um [expr {([lindex $centre 0] + [lindex $centre 2]) / 2.0}]]] \
            y [format %.3f [um [expr {([lindex $centre 1] + [lindex $centre 3]) / 2.0}]]] \
            top $top bottom $bottom model [dict get $spec model] w $w l $l]
    }

    # Bottom plates as one sheet
    set sheet [draw::union $plates]
    draw::paint $bottommetal {*}$sheet
    draw::label $bottom $bottommetal [expr {[lindex $sheet 0] + 10}] [expr {[lindex $sheet 1] + 10}] \
        [expr {[lindex $sheet 0] + 30}] [expr {[lindex $sheet 1] + 30}] 1

    # Top plates: a strap per column and a bar above the array
    set strapgap [steps [rule spacing mim_strap_gap]]
    set barwidth [expr {2 * [steps [rule metals $topmetal width]]}]
    set bary1 [expr {[lindex [draw::union $boxes] 3] + $strapgap}]
    set bary2 [expr {$bary1 + $barwidth}]
    set barx1 {}
    set barx2 {}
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
        draw::paint $topmetal [expr {$middle - $half}] $s2 [expr {$middle + $half}] $bary2
        if {$barx1 eq {}} {set barx1 [expr {$middle - $half}]}
        set barx2 [expr {$middle + $half}]
    }
    draw::paint $topmetal $barx1 $bary1 $barx2 $bary2
    draw::label $top $topmetal [expr {$barx1 + 10}] $bary1 [expr {$barx1 + 30}] $bary2 1

    set bbox [draw::union [concat $boxes [list [list $barx1 $bary1 $barx2 $bary2] $sheet]]]
    set ports [list \
        [list $top $topmetal $barx1 $bary1 $barx2 $bary2 top $name] \
        [list $bottom $bottommetal {*}$sheet bottom $name]]
    set described($name) [dict create kind mimarray name $name device [dict get $spec model] \
        unit [list w $w l $l] units $records ports $ports bbox $bbox \
        groups [list $group] centre [format %.3f [um [expr {([lindex $sheet 0] + [lindex $sheet 2]) / 2.0}]]]]
    return $name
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
        set terminals [clusters [shapes_of $cell [dict get $spec shapes metal]]]
        if {[llength $terminals] != 2} {
            error "kirnoise: unit $cell has [llength $terminals] first-metal terminals, not 2"
        }
        set terminals [lsort -integer -decreasing -index 1 $terminals]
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
