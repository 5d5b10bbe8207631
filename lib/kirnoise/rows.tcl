# TRANSISTOR ROWS: MIRROR AND PAIR
#
# A row holds one unit cell per slot, dummies at both ends. Source and drain
# columns (first metal) reach horizontal second-metal tracks over the
# diffusion, top to bottom in the order given, a via on every track of
# their net. Gates are joined on first metal over the gate contacts and
# reach second-metal gate tracks above. Even columns of a unit are its
# source, odd columns its drain. Each source column is also a port on first
# metal, with no edge, for straps that reach it from above.

proc kirnoise::mos_arguments {owner settings} {
    set role [dict get $settings device]
    set spec [device $role]
    if {[dict get $spec class] ne "mos"} {
        error "$owner: device = $role is not a transistor"
    }
    set model [dict get $spec model]
    set nf [whole $owner nf [dict get $settings nf]]
    set w [dict get $settings w]
    set l [dict get $settings l]
    length $owner w $w [dict get $spec wmin] {} $model
    length $owner l $l [dict get $spec lmin] {} $model
    set finger [expr {$w / double($nf)}]
    length $owner w/nf $finger [dict get $spec wmin] {} $model
    set oneside [dict get $spec one_side_gate]
    if {$nf > 1 && $l < $oneside - 1e-9} {
        error "$owner: l = $l um with nf = $nf: below $oneside um the kit generator\
               puts gate contacts on both sides of a unit; use nf = 1 units"
    }
    set dummies [whole $owner dummies [dict get $settings dummies] 0]
    set dummyfingers [whole $owner dummyfingers [dict get $settings dummyfingers] 1]
    return [dict create role $role model $model w $w l $l nf $nf finger $finger \
                dummies $dummies dummyfingers $dummyfingers]
}

proc kirnoise::mirror {name args} {
    set owner kirnoise::mirror
    set settings [options $owner $args \
        {device nmos dummies 1 dummyfingers 1 groups {} diode {} source {}} \
        {w l nf ratio drains gate}]
    set mos [mos_arguments $owner $settings]
    set ratio [dict get $settings ratio]
    set order [centroid_order $owner $ratio]
    set drains [dict get $settings drains]
    if {[llength $drains] != [llength $ratio]} {
        error "$owner: drains = {$drains} needs one net for each of the [llength $ratio] groups of ratio {$ratio}"
    }
    foreach net $drains {
        netname $owner drains $net
    }
    set groups [dict get $settings groups]
    if {$groups eq {}} {
        for {set g 0} {$g < [llength $ratio]} {incr g} {
            lappend groups G$g
        }
    }
    if {[llength $groups] != [llength $ratio]} {
        error "$owner: groups = {$groups} needs one name for each of the [llength $ratio] groups of ratio {$ratio}"
    }
    set gate [netname $owner gate [dict get $settings gate]]
    set rail [dict get [device [dict get $mos role]] rail]
    set source [dict get $settings source]
    if {$source eq {}} {
        set source $rail
    }
    netname $owner source $source
    set diode {}
    foreach group [dict get $settings diode] {
        set index [lsearch -exact $groups $group]
        if {$index < 0} {
            error "$owner: diode = $group is not one of the groups {$groups}"
        }
        lappend diode $index
    }
    cellfree $owner $name

    set slots {}
    foreach g $order {
        lappend slots [dict create kind unit group [lindex $groups $g] \
            drain [lindex $drains $g] source $source gate $gate]
    }
    set tracks [uniq [concat $drains [list $source]]]
    set plan [dict create kind mirror name $name mos $mos slots $slots \
        tracks $tracks gatetracks [list $gate] gatemode bar reach own rail $rail \
        diode $diode groups $groups ratio $ratio]
    return [build $name {draw_row $plan}]
}

proc kirnoise::pair {name args} {
    set owner kirnoise::pair
    set settings [options $owner $args \
        {device nmos dummies 1 dummyfingers 1 groups {A B}} \
        {w l nf units gates drains source}]
    set mos [mos_arguments $owner $settings]
    set order [pair_order $owner [dict get $settings units]]
    foreach key {gates drains groups} {
        set value [dict get $settings $key]
        if {[llength $value] != 2} {
            error "$owner: $key = {$value} needs two entries, side A then side B"
        }
    }
    foreach key {gates drains} {
        foreach net [dict get $settings $key] {
            netname $owner $key $net
        }
    }
    set source [netname $owner source [dict get $settings source]]
    set rail [dict get [device [dict get $mos role]] rail]
    set groups [dict get $settings groups]
    lassign [dict get $settings gates] gateA gateB
    lassign [dict get $settings drains] drainA drainB
    cellfree $owner $name

    # Side A's gate takes the far gate track and its drain the upper drain
    # track, side B the other way, so both sides have equal wire length. The
    # rail track nearest the gates takes the near gate's coupling, and the
    # drains lie between two source tracks, so that each drain has one source
    # and one drain for neighbours.
    set slots {}
    foreach g $order {
        if {$g == 0} {
            lappend slots [dict create kind unit group [lindex $groups 0] \
                drain $drainA source $source gate $gateA]
        } else {
            lappend slots [dict create kind unit group [lindex $groups 1] \
                drain $drainB source $source gate $gateB]
        }
    }
    set plan [dict create kind pair name $name mos $mos slots $slots \
        tracks [list $rail $source $drainA $drainB $source] gatetracks [list $gateB $gateA] \
        gatemode tracks reach stack rail $rail diode {} groups $groups \
        ratio [list [dict get $settings units] [dict get $settings units]]]
    return [build $name {draw_row $plan}]
}

proc kirnoise::uniq {items} {
    set result {}
    foreach item $items {
        if {$item ni $result} {
            lappend result $item
        }
    }
    return $result
}

# DRAWING A ROW

proc kirnoise::draw_row {plan} {
    variable described
    set name [dict get $plan name]
    set mos [dict get $plan mos]
    set role [dict get $mos role]
    set spec [device $role]
    set rail [dict get $plan rail]
    set finger [dict get $mos finger]
    set l [dict get $mos l]

    # Unit and dummy cells
    set unitcell [unit $role w $finger l $l nf [dict get $mos nf]]
    set unitgeometry [mos_geometry $role $unitcell]
    set slots {}
    if {[dict get $mos dummies] > 0} {
        set dummycell [unit $role w $finger l $l nf [dict get $mos dummyfingers]]
        set dummygeometry [mos_geometry $role $dummycell]
        for {set d 0} {$d < [dict get $mos dummies]} {incr d} {
            lappend slots [dict create kind dummy group dummy drain $rail source $rail gate $rail]
        }
    }
    lappend slots {*}[dict get $plan slots]
    for {set d 0} {$d < [dict get $mos dummies]} {incr d} {
        lappend slots [dict create kind dummy group dummy drain $rail source $rail gate $rail]
    }

    set gap [steps [rule spacing unit_gap]]
    set trackwidth [steps [rule spacing track_width]]
    set trackpitch [expr {$trackwidth + [steps [rule spacing track_gap]]}]
    set halftrack [expr {$trackwidth / 2}]
    set via1 [rule vias m1,m2]
    set viahalf [expr {[steps [dict get $via1 size]] / 2 + [steps [dict get $via1 lower along]]}]
    set viawide [expr {[steps [dict get $via1 size]] / 2}]

    # Placement, left to right
    set cursor 0
    set index 0
    set placedslots {}
    foreach slot $slots {
        if {[dict get $slot kind] eq "unit"} {
            set cell $unitcell
            set geometry $unitgeometry
        } else {
            set cell $dummycell
            set geometry $dummygeometry
        }
        lassign [dict get $geometry bbox] bx1 by1 bx2 by2
        set x [expr {$cursor - $bx1}]
        set instance [draw::place $cell $x 0 [format %s_%d [expr {[dict get $slot kind] eq "unit" ? "unit" : "dummy"}] $index]]
        dict set slot cell $cell
        dict set slot instance $instance
        dict set slot x $x
        dict set slot position $index
        dict set slot columns {}
        foreach column [dict get $geometry columns] {
            dict lappend slot columns [draw::shift $column $x 0]
        }
        dict set slot pads {}
        foreach pad [dict get $geometry pads] {
            dict lappend slot pads [draw::shift $pad $x 0]
        }
        dict set slot bbox [draw::shift [dict get $geometry bbox] $x 0]
        lappend placedslots $slot
        set cursor [expr {$x + $bx2 + $gap}]
        incr index
    }
    set slots $placedslots
    set rowx1 0
    set rowx2 [expr {$cursor - $gap}]
    lassign [dict get $unitgeometry diffusion] -> dy1 -> dy2
    set pady1 1000000000
    set pady2 -1000000000
    foreach slot $slots {
        foreach pad [dict get $slot pads] {
            set pady1 [expr {min($pady1, [lindex $pad 1])}]
            set pady2 [expr {max($pady2, [lindex $pad 3])}]
        }
    }
    set boxes {}
    foreach slot $slots {
        lappend boxes [dict get $slot bbox]
    }

    # Active x range
    set units {}
    foreach slot $slots {
        if {[dict get $slot kind] eq "unit"} {
            lappend units $slot
        }
    }
    set activex1 [lindex [lindex [dict get [lindex $units 0] columns] 0] 0]
    set activex2 [lindex [lindex [dict get [lindex $units end] columns] end] 2]
    set activex1 [expr {$activex1 - $viawide}]
    set activex2 [expr {$activex2 + $viawide}]

    # Source and drain tracks
    set tracks [dict get $plan tracks]
    set trackcentre [dict create]
    set ports {}
    for {set t 0} {$t < [llength $tracks]} {incr t} {
        set net [lindex $tracks $t]
        set yc [expr {$dy2 - $viahalf - $t * $trackpitch}]
        dict lappend trackcentre $net $yc
        set y1 [expr {$yc - $halftrack}]
        set y2 [expr {$yc + $halftrack}]
        if {$net eq $rail} {
            draw::paint m2 $rowx1 $y1 $rowx2 $y2
            lappend ports [list $net m2 $rowx1 $y1 $rowx2 $y2 left]
            lappend ports [list $net m2 $rowx1 $y1 $rowx2 $y2 right]
            lappend boxes [list $rowx1 $y1 $rowx2 $y2]
        } else {
            draw::paint m2 $activex1 $y1 $activex2 $y2
            lappend ports [list $net m2 $activex1 $y1 $activex2 $y2 {}]
            lappend boxes [list $activex1 $y1 $activex2 $y2]
        }
        draw::label $net m2 [expr {$activex1 + 2}] $y1 [expr {$activex1 + 4}] $y2 1
    }

    # Columns to tracks
    #
    # Where the tracks run below the diffusion, a column reaches down to the
    # lowest track of its own net, or with reach = stack to the lowest track
    # of all, so that every column passes the same tracks.
    set stackbottom [expr {$dy2 - $viahalf - ([llength $tracks] - 1) * $trackpitch}]
    foreach slot $units {
        set c 0
        foreach column [dict get $slot columns] {
            lassign $column cx1 cy1 cx2 cy2
            set net [expr {$c % 2 ? [dict get $slot drain] : [dict get $slot source]}]
            set xc [expr {($cx1 + $cx2) / 2}]
            set centres [dict get $trackcentre $net]
            if {[dict get $plan reach] eq "stack"} {
                set bottom $stackbottom
            } else {
                set bottom [tcl::mathfunc::min {*}$centres]
            }
            if {$bottom - $viahalf < $cy1} {
                set half [expr {max(($cx2 - $cx1) / 2, $viawide)}]
                draw::paint m1 [expr {$xc - $half}] [expr {$bottom - $viahalf}] [expr {$xc + $half}] $cy1
                lappend boxes [list [expr {$xc - $half}] [expr {$bottom - $viahalf}] [expr {$xc + $half}] $cy1]
            }
            foreach yc $centres {
                draw::via m1 m2 $xc $yc v h
            }
            if {$c % 2 == 0} {
                lappend ports [list $net m1 $cx1 $cy1 $cx2 $cy2 {}]
            }
            incr c
        }
    }

    # Dummies tied to the rail and out to the row's edge
    foreach slot $slots {
        if {[dict get $slot kind] ne "dummy"} {
            continue
        }
        set columns [dict get $slot columns]
        set x1 [lindex [lindex $columns 0] 0]
        set x2 [lindex [lindex $columns end] 2]
        set y1 [expr {$dy2 - 2 * $viahalf}]
        set y2 $pady2
        if {[dict get $slot x] < ($rowx1 + $rowx2) / 2} {
            set x1 $rowx1
            set edge left
        } else {
            set x2 $rowx2
            set edge right
        }
        draw::paint m1 $x1 $y1 $x2 $y2
        lappend ports [list $rail m1 $x1 $y1 $x2 $y2 $edge]
    }

    # Gates
    set gatetracks [dict get $plan gatetracks]
    set gatecentre [dict create]
    for {set t 0} {$t < [llength $gatetracks]} {incr t} {
        set net [lindex $gatetracks $t]
        set yc [expr {$pady2 + [steps [rule spacing track_gap]] + $viahalf + $t * $trackpitch}]
        dict set gatecentre $net $yc
        set y1 [expr {$yc - $halftrack}]
        set y2 [expr {$yc + $halftrack}]
        draw::paint m2 $activex1 $y1 $activex2 $y2
        draw::label $net m2 [expr {$activex1 + 2}] $y1 [expr {$activex1 + 4}] $y2 1
        lappend ports [list $net m2 $activex1 $y1 $activex2 $y2 {}]
        lappend boxes [list $activex1 $y1 $activex2 $y2]
    }
    if {[dict get $plan gatemode] eq "bar"} {
        set x1 [lindex [lindex [dict get [lindex $units 0] pads] 0] 0]
        set x2 [lindex [lindex [dict get [lindex $units end] pads] end] 2]
        draw::paint m1 $x1 $pady1 $x2 $pady2
        lappend ports [list [dict get [lindex $units 0] gate] m1 $x1 $pady1 $x2 $pady2 {}]
        set middle [lindex $units [expr {[llength $units] / 2}]]
        set stubs [list $middle]
    } else {
        set stubs $units
    }
    foreach slot $stubs {
        set pads [dict get $slot pads]
        if {[dict get $plan gatemode] ne "bar"} {
            draw::paint m1 [lindex [lindex $pads 0] 0] $pady1 [lindex [lindex $pads end] 2] $pady2
        }
        set columns [dict get $slot columns]
        set middlecolumn [lindex $columns [expr {[llength $columns] / 2}]]
        set pad [lindex $pads [expr {([llength $pads] - 1) / 2}]]
        set xc [expr {([lindex $pad 0] + [lindex $pad 2]) / 2}]
        set yc [dict get $gatecentre [dict get $slot gate]]
        draw::paint m1 [expr {$xc - $viawide}] $pady1 [expr {$xc + $viawide}] $yc
        draw::via m1 m2 $xc $yc v h
    }

    # Diode groups: drain track to the gate track on third metal
    set m3half [expr {[steps [rule vias m2,m3 size]] / 2 + [steps [rule vias m2,m3 upper around]]}]
    foreach g [dict get $plan diode] {
        set group [lindex [dict get $plan groups] $g]
        set members {}
        foreach slot $units {
            if {[dict get $slot group] eq $group} {
                lappend members $slot
            }
        }
        set slot [lindex $members [expr {[llength $members] / 2}]]
        set columns [dict get $slot columns]
        set column [lindex $columns [expr {([llength $columns] / 2) | 1}]]
        if {[llength $columns] < 2} {
            error "kirnoise: unit of group $group has no drain column"
        }
        set xc [expr {([lindex $column 0] + [lindex $column 2]) / 2}]
        set drainy [lindex [dict get $trackcentre [dict get $slot drain]] 0]
        set gatey [dict get $gatecentre [dict get $slot gate]]
        draw::via m2 m3 $xc $drainy h v
        draw::via m2 m3 $xc $gatey h v
        draw::paint m3 [expr {$xc - $m3half}] $drainy [expr {$xc + $m3half}] $gatey
        lappend ports [list [dict get $slot drain] m3 [expr {$xc - $m3half}] $drainy \
                           [expr {$xc + $m3half}] $gatey {}]
    }

    # Well over the whole row
    # The generator's own well reaches past the diffusion above and below,
    # so the row's well covers those wells too, or notches stay between
    # units (R23).
    set well [dict get $spec well]
    if {$well ne {}} {
        set grow [steps [rule spacing well_enclosure]]
        set diffusions {}
        foreach slot $slots {
            lassign [dict get $slot bbox] x1 -> x2 ->
            lappend diffusions [list [expr {$x1 - $grow}] [expr {$dy1 - $grow}] \
                                    [expr {$x2 + $grow}] [expr {$dy2 + $grow}]]
            foreach rect [shapes_of [dict get $slot cell] $well] {
                lappend diffusions [draw::shift $rect [dict get $slot x] 0]
            }
        }
        draw::paint $well {*}[draw::union $diffusions]
    }

    # Description
    set records {}
    foreach slot $slots {
        lassign [dict get $slot bbox] x1 -> x2 ->
        set centre [expr {($x1 + $x2) / 2.0}]
        lappend records [dict create name [dict get $slot instance] \
            group [dict get $slot group] position [dict get $slot position] \
            x [format %.3f [expr {$centre * [rule grid]}]] \
            drain [dict get $slot drain] gate [dict get $slot gate] \
            source [dict get $slot source] body $rail \
            model [dict get $mos model] \
            w [expr {[dict get $slot kind] eq "unit" ? [dict get $mos w] : $finger * [dict get $mos dummyfingers]}] \
            l $l nf [expr {[dict get $slot kind] eq "unit" ? [dict get $mos nf] : [dict get $mos dummyfingers]}]]
    }
    set bbox [draw::union $boxes]
    set ports [lmap port $ports {linsert $port end $name}]
    set described($name) [dict create kind [dict get $plan kind] name $name \
        device [dict get $mos model] unit [list w [dict get $mos w] l $l nf [dict get $mos nf]] \
        ratio [dict get $plan ratio] groups [dict get $plan groups] \
        centre [format %.3f [expr {($rowx1 + $rowx2) / 2.0 * [rule grid]}]] \
        units $records ports $ports bbox $bbox rail $rail]
    return $name
}
