# TRANSMISSION GATE
#
# The switch NMOS and the inverter NMOS are rows of their own, one above the
# other in a ptap ring on the west; the PMOS rows sit the same way in an ntap
# ring on the east, whose well covers both. The switch rows' tracks A and B
# lie at the same height on both sides and run on second metal from the A
# strap on the west edge to the B strap on the east edge. The clock wiring
# lies above the A track, so that B has A between it and the gates.

proc kirnoise::tgate {name args} {
    set owner kirnoise::tgate
    set settings [options $owner $args \
        {supplies {vdd vss} nmos nmos_lvt pmos pmos_lvt \
         inverter {wn 2 ln 0.15 nfn 1 wp 4 lp 0.15 nfp 1}} \
        {wn ln nfn wp lp nfp nets}]

    # Nets
    set nets [dict get $settings nets]
    if {[llength $nets] ni {3 4}} {
        error "$owner: nets = {$nets} needs CLK A B, and CLKB where there is no inverter"
    }
    foreach net $nets {
        netname $owner nets $net
    }
    lassign $nets clock a b clockbar
    if {$clockbar eq {}} {
        set clockbar ${clock}b
        netname $owner nets $clockbar
    }
    set supplies [dict get $settings supplies]
    if {[llength $supplies] != 2} {
        error "$owner: supplies = {$supplies} needs two nets, VDD then VSS"
    }
    foreach net $supplies {
        netname $owner supplies $net
    }
    lassign $supplies vdd vss
    set all [concat [list $clock $a $b $clockbar] $supplies]
    if {[llength [uniq $all]] != [llength $all]} {
        error "$owner: nets {$clock $a $b $clockbar} and supplies {$supplies} must all differ"
    }

    # Switch devices
    set switch [tgate_devices $owner {} $settings [dict get $settings nmos] [dict get $settings pmos]]

    # Local inverter
    set inverter [dict get $settings inverter]
    if {$inverter ne "none"} {
        if {[llength $inverter] % 2} {
            error "$owner: inverter = {$inverter} is neither none nor a list of keys and values"
        }
        set known {wn ln nfn wp lp nfp nmos pmos}
        foreach key [dict keys $inverter] {
            if {$key ni $known} {
                error "$owner: inverter key $key is unknown (known: [join $known {, }])"
            }
        }
        set values [dict merge {wn 2 ln 0.15 nfn 1 wp 4 lp 0.15 nfp 1 nmos nmos pmos pmos} $inverter]
        set inverter [tgate_devices $owner inverter. $values [dict get $values nmos] [dict get $values pmos]]
    }

    # Cell names
    set cells [list $name ${name}_switch_nmos ${name}_switch_pmos ${name}_nmos_ring ${name}_pmos_ring]
    if {$inverter ne "none"} {
        lappend cells ${name}_inverter_nmos ${name}_inverter_pmos ${name}_nmos ${name}_pmos
    }
    foreach cell $cells {
        cellfree $owner $cell
    }
    return [build $name {
        draw_tgate $name $switch $inverter [dict create clock $clock a $a b $b \
            clockbar $clockbar vdd $vdd vss $vss]
    }]
}

# The NMOS and PMOS of a switch or an inverter, checked under the names of
# their parameters, wn and so on, with a prefix such as inverter.
proc kirnoise::tgate_devices {owner prefix settings nmos pmos} {
    set result [dict create]
    foreach side {n p} role [list $nmos $pmos] tap {ptap ntap} {
        set key [expr {$side eq "n" ? "nmos" : "pmos"}]
        if {![dict exists [rule devices] $role]} {
            error "$owner: ${prefix}$key = $role is not a device of kit [kit]\
                   (known: [join [dict keys [rule devices]] {, }])"
        }
        set spec [device $role]
        if {[dict get $spec class] ne "mos" || [dict get $spec tap] ne $tap} {
            error "$owner: ${prefix}$key = $role is not an [string toupper $key] of kit [kit]"
        }
        set model [dict get $spec model]
        set w [dict get $settings w$side]
        set l [dict get $settings l$side]
        set nf [whole $owner ${prefix}nf$side [dict get $settings nf$side]]
        length $owner ${prefix}w$side $w [dict get $spec wmin] {} $model
        length $owner ${prefix}l$side $l [dict get $spec lmin] {} $model
        length $owner ${prefix}w$side/nf$side [expr {$w / double($nf)}] [dict get $spec wmin] {} $model
        set oneside [dict get $spec one_side_gate]
        if {$nf > 1 && $l < $oneside - 1e-9} {
            error "$owner: ${prefix}l$side = $l um with ${prefix}nf$side = $nf: below $oneside um\
                   the kit generator puts gate contacts on both sides of a unit; use one finger"
        }
        dict set result $key [mos_arguments $owner \
            [dict create device $role w $w l $l nf $nf dummies 0 dummyfingers 1]]
    }
    return $result
}

# One transistor in a row of its own, without dummies.
proc kirnoise::tgate_row {cell mos group nets tracks gate rail} {
    lassign $nets drain gatenet source
    set slot [dict create kind unit group $group drain $drain source $source gate $gatenet]
    set plan [dict create kind tgate name $cell mos $mos slots [list $slot] \
        tracks $tracks gatetracks [list $gate] gatemode bar reach own rail $rail \
        diode {} groups [list $group] ratio {1}]
    return [build $cell {draw_row $plan}]
}

# The diffusion's top edge of a row's unit, in the row's own coordinates.
proc kirnoise::tgate_diffusion_top {mos} {
    set role [dict get $mos role]
    set cell [unit $role w [dict get $mos finger] l [dict get $mos l] nf [dict get $mos nf]]
    return [lindex [dict get [mos_geometry $role $cell] diffusion] 3]
}

# A port rectangle in steps drawn by the row cell owner on a net and metal,
# shifted by dx and dy.
proc kirnoise::tgate_port {ports owner net metal dx dy} {
    foreach port $ports {
        lassign $port pnet pmetal x1 y1 x2 y2 edge cell
        if {$pnet eq $net && $pmetal eq $metal && $cell eq $owner} {
            return [draw::shift [list $x1 $y1 $x2 $y2] $dx $dy]
        }
    }
    error "kirnoise: row $owner has no $metal port on $net"
}

proc kirnoise::draw_tgate {name switch inverter nets} {
    variable described
    dict with nets {}
    set trackwidth [steps [rule spacing track_width]]
    set trackgap [steps [rule spacing track_gap]]
    set halftrack [expr {$trackwidth / 2}]
    set viahalf [expr {[steps [rule vias m2,m3 size]] / 2 + [steps [rule vias m2,m3 lower along]]}]
    set m3half [expr {[steps [rule vias m2,m3 size]] / 2 + [steps [rule vias m2,m3 upper around]]}]
    set rowgap [steps [rule spacing unit_gap]]
    set ringgap [steps [rule spacing ring_clearance]]
    set strapwidth [expr {max(2 * $m3half + 2 * [steps [rule vias m2,m3 upper along]], \
                              [steps [rule metals m3 width]])}]
    set strapgap [steps [rule metals m3 spacing]]

    # Rows
    set nmos [dict get $switch nmos]
    set pmos [dict get $switch pmos]
    tgate_row ${name}_switch_nmos $nmos switch_nmos [list $a $clock $b] [list $a $b] $clock $vss
    tgate_row ${name}_switch_pmos $pmos switch_pmos [list $b $clockbar $a] [list $a $b] $clockbar $vdd
    set records [list \
        [list ${name}_switch_nmos $nmos switch_nmos [list $a $clock $b $vss] 0 0] \
        [list ${name}_switch_pmos $pmos switch_pmos [list $b $clockbar $a $vdd] 0 1]]

    # Columns: with an inverter, its row goes above the switch row at the
    # height that puts the inverter's tracks on both sides level as well.
    if {$inverter ne "none"} {
        set inverternmos [dict get $inverter nmos]
        set inverterpmos [dict get $inverter pmos]
        tgate_row ${name}_inverter_nmos $inverternmos inverter_nmos \
            [list $clockbar $clock $vss] [list $clockbar $vss] $clock $vss
        tgate_row ${name}_inverter_pmos $inverterpmos inverter_pmos \
            [list $clockbar $clock $vdd] [list $clockbar $vdd] $clock $vdd
        lappend records \
            [list ${name}_inverter_nmos $inverternmos inverter_nmos [list $clockbar $clock $vss $vss] 1 0] \
            [list ${name}_inverter_pmos $inverterpmos inverter_pmos [list $clockbar $clock $vdd $vdd] 1 1]
        set needed 0
        foreach side {nmos pmos} lower [list $nmos $pmos] upper [list $inverternmos $inverterpmos] {
            set top [tgate_diffusion_top $lower]
            set above($side) [expr {[lindex [dict get $described(${name}_switch_$side) bbox] 3] - $top}]
            set below($side) [expr {[tgate_diffusion_top $upper] \
                                    - [lindex [dict get $described(${name}_inverter_$side) bbox] 1]}]
            set needed [expr {max($needed, $above($side) + $below($side) + $rowgap)}]
        }
        foreach side {nmos pmos} {
            set gap [expr {$needed - $above($side) - $below($side)}]
            stack ${name}_$side -cells [list ${name}_switch_$side ${name}_inverter_$side] \
                -gap [format %.3f [um $gap]]
            set content($side) ${name}_$side
        }
    } else {
        set content(nmos) ${name}_switch_nmos
        set content(pmos) ${name}_switch_pmos
    }

    # Rings
    guardring ${name}_nmos_ring -tap [dict get [device [dict get $nmos role]] tap] -net $vss -cell $content(nmos)
    guardring ${name}_pmos_ring -tap [dict get [device [dict get $pmos role]] tap] -net $vdd -cell $content(pmos)

    # Placement: PMOS ring east of the NMOS ring, switch tracks level
    set nring $described(${name}_nmos_ring)
    set pring $described(${name}_pmos_ring)
    lassign [dict get $nring bbox] nx1 ny1 nx2 ny2
    lassign [dict get $pring bbox] px1 py1 px2 py2
    set nports [dict get $nring ports]
    set pports [dict get $pring ports]
    set ny [lindex [tgate_port $nports ${name}_switch_nmos $a m2 0 0] 1]
    set py [lindex [tgate_port $pports ${name}_switch_pmos $a m2 0 0] 1]
    set dx [expr {$nx2 + $ringgap - $px1}]
    set dy [expr {$ny - $py}]
    draw::place ${name}_nmos_ring 0 0 nmos
    draw::place ${name}_pmos_ring $dx $dy pmos
    set pbox [draw::shift [list $px1 $py1 $px2 $py2] $dx $dy]
    lassign [draw::union [list [list $nx1 $ny1 $nx2 $ny2] $pbox]] x1 y1 x2 y2
    set middle [expr {($nx2 + [lindex $pbox 0]) / 2}]

    # Straps A and B on third metal
    set west [expr {$x1 - $strapgap - $strapwidth}]
    set east [expr {$x2 + $strapgap + $strapwidth}]
    set astrap [list $west $y1 [expr {$west + $strapwidth}] $y2]
    set bstrap [list [expr {$east - $strapwidth}] $y1 $east $y2]
    draw::paint m3 {*}$astrap
    draw::paint m3 {*}$bstrap

    # Tracks A and B across both rings to their straps
    set na [tgate_port $nports ${name}_switch_nmos $a m2 0 0]
    set nb [tgate_port $nports ${name}_switch_nmos $b m2 0 0]
    set pa [tgate_port $pports ${name}_switch_pmos $a m2 $dx $dy]
    set pb [tgate_port $pports ${name}_switch_pmos $b m2 $dx $dy]
    draw::paint m2 $west [lindex $na 1] [lindex $pa 2] [lindex $na 3]
    draw::paint m2 [lindex $nb 0] [lindex $nb 1] $east [lindex $nb 3]
    set acentre [expr {$west + $strapwidth / 2}]
    set bcentre [expr {$east - $strapwidth / 2}]
    draw::via m2 m3 $acentre [expr {([lindex $na 1] + [lindex $na 3]) / 2}] h v
    draw::via m2 m3 $bcentre [expr {([lindex $nb 1] + [lindex $nb 3]) / 2}] h v

    # Clocks
    set nclock [tgate_port $nports ${name}_switch_nmos $clock m2 0 0]
    set pclock [tgate_port $pports ${name}_switch_pmos $clockbar m2 $dx $dy]
    set ports {}
    if {$inverter ne "none"} {
        # Inverter input: one line from the west edge to both inverter gates,
        # stepping in the gap between the rings, and third metal down to the
        # switch NMOS gate at the east end of its track
        set ngate [tgate_port $nports ${name}_inverter_nmos $clock m2 0 0]
        set pgate [tgate_port $pports ${name}_inverter_pmos $clock m2 $dx $dy]
        lassign $ngate -> g1 -> g2
        lassign $pgate -> h1 -> h2
        draw::paint m2 $west $g1 [expr {$middle + $halftrack}] $g2
        draw::paint m2 [expr {$middle - $halftrack}] $h1 [lindex $pgate 2] $h2
        draw::paint m2 [expr {$middle - $halftrack}] [expr {min($g1, $h1)}] \
            [expr {$middle + $halftrack}] [expr {max($g2, $h2)}]
        set clockport [list $west $g1 [expr {$west + 2 * $strapwidth}] $g2]
        set x [expr {[lindex $nclock 2] - $viahalf}]
        tgate_riser $x $nclock $ngate $m3half

        # Inverter output: level drain tracks joined across, third metal down
        # to the switch PMOS gate at the west end of its track
        set ndrain [tgate_port $nports ${name}_inverter_nmos $clockbar m2 0 0]
        set pdrain [tgate_port $pports ${name}_inverter_pmos $clockbar m2 $dx $dy]
        if {[lindex $ndrain 1] != [lindex $pdrain 1]} {
            error "kirnoise: inverter drain tracks of $name are not level"
        }
        draw::paint m2 [lindex $ndrain 0] [lindex $ndrain 1] [lindex $pdrain 2] [lindex $pdrain 3]
        set x [expr {[lindex $pclock 0] + $viahalf}]
        tgate_riser $x $pclock $pdrain $m3half
    } else {
        # Without an inverter both clocks come in from the west edge, the
        # complement one track above the higher gate track
        lassign $nclock -> g1 -> g2
        draw::paint m2 $west $g1 [lindex $nclock 2] $g2
        set clockport [list $west $g1 [expr {$west + 2 * $strapwidth}] $g2]
        set l1 [expr {max($g2, [lindex $pclock 3]) + $trackgap}]
        set l2 [expr {$l1 + $trackwidth}]
        set reach [expr {[lindex $pclock 0] + 2 * $viahalf}]
        draw::paint m2 $west $l1 $reach $l2
        draw::paint m2 [lindex $pclock 0] [lindex $pclock 1] $reach $l2
        set barport [list $west $l1 [expr {$west + 2 * $strapwidth}] $l2]
    }

    # Ports: ring bands, clocks and straps
    foreach {net ring} [list $vdd pmos $vss nmos] {
        set shift [expr {$ring eq "pmos" ? [list $dx $dy] : {0 0}}]
        foreach port [dict get $described(${name}_${ring}_ring) ringports] {
            lassign $port -> metal b1 b2 b3 b4 edge
            set band [draw::shift [list $b1 $b2 $b3 $b4] {*}$shift]
            lappend ports [list $net $metal {*}$band $edge ${name}_${ring}_ring]
            if {$edge eq "top"} {
                set xc [expr {([lindex $band 0] + [lindex $band 2]) / 2}]
                draw::label $net $metal [expr {$xc - 10}] [lindex $band 1] [expr {$xc + 10}] [lindex $band 3] 1
            }
        }
    }
    draw::label $clock m2 {*}$clockport 1
    lappend ports [list $clock m2 {*}$clockport left $name]
    draw::label $a m3 {*}$astrap 1
    lappend ports [list $a m3 {*}$astrap left $name]
    draw::label $b m3 {*}$bstrap 1
    lappend ports [list $b m3 {*}$bstrap right $name]
    if {$inverter eq "none"} {
        draw::label $clockbar m2 {*}$barport 1
        lappend ports [list $clockbar m2 {*}$barport left $name]
    }

    # Description
    set units {}
    foreach record $records {
        lassign $record cell mos group terminals row position
        set ring [expr {$position ? "pmos" : "nmos"}]
        lassign [dict get $described($cell) bbox] c1 c2 c3 c4
        lassign [tgate_offset $name $ring $cell] ox oy
        lassign $terminals drain gate source body
        lappend units [dict create name $group group $group row $row position $position \
            x [format %.3f [um [expr {($c1 + $c3) / 2.0 + $ox}]]] \
            y [format %.3f [um [expr {($c2 + $c4) / 2.0 + $oy}]]] \
            drain $drain gate $gate source $source body $body model [dict get $mos model] \
            w [dict get $mos w] l [dict get $mos l] nf [dict get $mos nf]]
    }
    set groups [lmap record $records {lindex $record 2}]
    set bbox [list $west $y1 $east $y2]
    set pins [list [dict get $nets vdd] [dict get $nets vss] [dict get $nets clock] \
                  [dict get $nets a] [dict get $nets b]]
    if {$inverter eq "none"} {
        lappend pins [dict get $nets clockbar]
    }
    set described($name) [dict create kind tgate name $name pins $pins \
        device [list [dict get $nmos model] [dict get $pmos model]] \
        unit [list wn [dict get $nmos w] ln [dict get $nmos l] nfn [dict get $nmos nf] \
                   wp [dict get $pmos w] lp [dict get $pmos l] nfp [dict get $pmos nf]] \
        groups $groups units $units ports $ports bbox $bbox \
        centre [format %.3f [um [expr {($west + $east) / 2.0}]]]]
    return $name
}

# Third metal from a gate track up to a track above it at x, a via at
# each end.
proc kirnoise::tgate_riser {x lower upper half} {
    set ylow [expr {([lindex $lower 1] + [lindex $lower 3]) / 2}]
    set yhigh [expr {([lindex $upper 1] + [lindex $upper 3]) / 2}]
    draw::via m2 m3 $x $ylow h v
    draw::via m2 m3 $x $yhigh h v
    draw::paint m3 [expr {$x - $half}] $ylow [expr {$x + $half}] $yhigh
}

# Where a row cell's origin lies in the gate's cell: the ring's place plus,
# with an inverter, the row's place in the column.
proc kirnoise::tgate_offset {name ring cell} {
    variable placed
    lassign $placed($name,$ring) -> ox oy
    set column ${name}_$ring
    if {[info exists placed($column,row_0)]} {
        foreach instance {row_0 row_1} {
            lassign $placed($column,$instance) placedcell x y
            if {$placedcell eq $cell} {
                return [list [expr {$ox + $x}] [expr {$oy + $y}]]
            }
        }
    }
    return [list $ox $oy]
}
