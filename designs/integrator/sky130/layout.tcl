# KIRNOISE_INTEGRATOR LAYOUT ON SKY130
#
# Sizes come only from the schematic netlist, read by instance name. The
# OTA comes in as its own GDS. This script fixes only the arrangement.

lappend auto_path [file join [pwd] lib]
package require kirnoise

set build build/integrator/sky130
set top kirnoise_integrator
set otagds build/ota/sky130/kirnoise_ota.gds

if {[catch {

kirnoise::kit sky130
kirnoise::configure -output [file join [pwd] $build primitives]
set netlistfile [file join $build $top.spice]
set netlist [kirnoise::netlist read $netlistfile $top]

proc port_of {instance net metal {edge *} {cell *}} {
    return [lindex [kirnoise::port_rects $instance $net $metal $edge $cell] 0]
}

# SWITCH SIZES FROM THE NETLIST
#
# A gate's switch devices are the two whose channel joins its ports a and
# b, the other two its inverter.
proc gate_sizes {file subckt} {
    set gate [kirnoise::netlist read $file $subckt]
    set a [gate_port $gate a]
    set b [gate_port $gate b]
    set sizes [dict create]
    foreach name [kirnoise::netlist instances $gate] {
        lassign [kirnoise::netlist nets $gate $name] d g s body
        set role [kirnoise::role_of [kirnoise::netlist model $gate $name]]
        set kind [expr {[string match nmos* $role] ? "n" : "p"}]
        set part [expr {[lsort [list $d $s]] eq [lsort [list $a $b]] ? "switch" : "inverter"}]
        if {[dict exists $sizes $part $kind]} {
            error "layout: $subckt has two $part devices of type $kind"
        }
        set m [kirnoise::netlist param $gate $name m]
        set nf [kirnoise::netlist param $gate $name nf]
        dict set sizes $part $kind [dict create \
            w [expr {[kirnoise::netlist param $gate $name W] * $m}] \
            l [kirnoise::netlist param $gate $name L] \
            nf [expr {int($nf * $m)}] role $role]
    }
    foreach part {switch inverter} {
        foreach kind {n p} {
            if {![dict exists $sizes $part $kind]} {
                error "layout: $subckt has no $part device of type $kind"
            }
        }
    }
    return $sizes
}

proc gate_port {gate port} {
    if {$port ni [dict get $gate ports]} {
        error "layout: [dict get $gate subckt] has no port $port"
    }
    return $port
}

proc tgate_options {sizes} {
    set switch [dict get $sizes switch]
    set inverter [dict get $sizes inverter]
    set options [list -wn [dict get $switch n w] -ln [dict get $switch n l] -nfn [dict get $switch n nf] \
        -wp [dict get $switch p w] -lp [dict get $switch p l] -nfp [dict get $switch p nf] \
        -nmos [dict get $switch n role] -pmos [dict get $switch p role]]
    lappend options -inverter [list \
        wn [dict get $inverter n w] ln [dict get $inverter n l] nfn [dict get $inverter n nf] \
        wp [dict get $inverter p w] lp [dict get $inverter p l] nfp [dict get $inverter p nf] \
        nmos [dict get $inverter n role] pmos [dict get $inverter p role]]
    return $options
}

# CAPACITOR SIZES FROM THE NETLIST
proc mim_of {netlist name} {
    lassign [kirnoise::netlist nets $netlist $name] topnet bottomnet
    set m [kirnoise::netlist param $netlist $name m]
    set mf [kirnoise::netlist param $netlist $name MF]
    if {$m != $mf} {
        error "layout: $name has m = $m and MF = $mf, which should agree"
    }
    return [dict create w [kirnoise::netlist param $netlist $name W] \
        l [kirnoise::netlist param $netlist $name L] units [expr {int($m)}] \
        top $topnet bottom $bottomnet model [kirnoise::netlist model $netlist $name]]
}

set cs [mim_of $netlist XC1]
set cf [mim_of $netlist XC2]
foreach key {w l model} {
    if {[dict get $cs $key] ne [dict get $cf $key]} {
        error "layout: XC1 and XC2 differ in $key, and one array needs one unit"
    }
}

# NETS OF THE BLOCK

# Nets of an instance at the ports vdd vss clk a b of its gate subcircuit
proc gate_nets {file netlist name} {
    set gate [kirnoise::netlist read $file [kirnoise::netlist model $netlist $name]]
    set nets [kirnoise::netlist nets $netlist $name]
    return [lmap port {vdd vss clk a b} {lindex $nets [lsearch -exact [dict get $gate ports] [gate_port $gate $port]]}]
}
foreach name {xs1 xs2 xs3 xs4} {
    lassign [gate_nets $netlistfile $netlist $name] vdd vss clock($name) a($name) b($name)
}

# OTA pins by its own port names
set otaports [dict get [kirnoise::netlist read $netlistfile [kirnoise::netlist model $netlist xota]] ports]
foreach port $otaports net [kirnoise::netlist nets $netlist xota] {
    set pin($net) $port
}
lassign [kirnoise::netlist nets $netlist xota] - - ibias inp inn out
set vg [dict get $cf top]
set vout [dict get $cf bottom]
set cstop [dict get $cs top]
set csbot [dict get $cs bottom]
if {$inn ne $vg || $out ne $vout} {
    error "layout: Cf runs from $vg to $vout, not from the OTA's inn $inn to its out $out"
}

# Each gate's B strap faces the array, so B takes the plate or the virtual
# ground, and A the other net
proc facing {a b near} {
    if {$a in $near && $b ni $near} {
        return [list $b $a]
    }
    if {$b in $near && $a ni $near} {
        return [list $a $b]
    }
    return {}
}
foreach {name near} [list xs1 [list $csbot] xs2 [list $csbot] xs3 [list $cstop] xs4 [list $vg]] {
    set pair [facing $a($name) $b($name) $near]
    if {$pair eq {}} {
        error "layout: $name joins $a($name) and $b($name), not one of {$near} and another net"
    }
    lassign $pair west($name) east($name)
}
if {$west(xs4) ne $cstop || $west(xs2) ne $west(xs3)} {
    error "layout: the switches do not follow S1 to S4 of the integrator"
}
set vcm $west(xs2)
set vin $west(xs1)
if {$inp ne $vcm} {
    error "layout: the OTA's inp is $inp, not $vcm"
}

# OTA. Read-only cells are written back as read, so its resistors keep
# the RPM implant that a second GDS write in one session would drop.
gds readonly true
gds read [file join [pwd] $otagds]
if {[cellname list exists kirnoise_ota] eq "0"} {
    error "layout: $otagds holds no cell kirnoise_ota"
}

# A label of the OTA's top cell as {metal x y}, in the OTA's coordinates
proc ota_label {net} {
    load kirnoise_ota
    findlabel $net
    set centre [lmap v [box values] {kirnoise::um $v}]
    select area
    set found {}
    foreach entry [what -list] {
        foreach item $entry {
            if {[llength $item] == 3 && [lindex $item 0] eq $net} {
                set found [lindex $item 1]
            }
        }
    }
    select clear
    set metal {}
    dict for {name layer} [kirnoise::rule layers] {
        if {$layer eq $found} {
            set metal $name
        }
    }
    if {$metal eq {}} {
        error "layout: label $net of kirnoise_ota is on $found, not on a metal"
    }
    return [list $metal [kirnoise::centre_x $centre] [kirnoise::centre_y $centre]]
}

load kirnoise_ota
select top cell
set ota [lmap v [box values] {kirnoise::um $v}]
select clear
foreach net [list $inp $inn $out $ibias $vdd $vss] {
    set label($net) [ota_label $pin($net)]
}

# PRIMITIVES

set bottomgate [tgate_options [gate_sizes $netlistfile [kirnoise::netlist model $netlist xs1]]]
set topgate [tgate_options [gate_sizes $netlistfile [kirnoise::netlist model $netlist xs3]]]
foreach name {xs1 xs2 xs3 xs4} options [list $bottomgate $bottomgate $topgate $topgate] {
    if {[kirnoise::netlist model $netlist $name] ne [kirnoise::netlist model $netlist \
            [expr {$name in {xs1 xs2} ? "xs1" : "xs3"}]]} {
        error "layout: $name is not the gate its place in the column expects"
    }
    kirnoise::tgate integrator_$name {*}$options -supplies [list $vdd $vss] \
        -nets [list $clock($name) $west($name) $east($name)]
}

# Cs on the north side towards S1 to S3, Cf on the south side towards the OTA
kirnoise::caparray integrator_caps -device [kirnoise::role_of [dict get $cs model]] \
    -w [dict get $cs w] -l [dict get $cs l] \
    -groups [list cs [dict get $cs units] cf [dict get $cf units]] \
    -top [list cs $cstop cf $vg] -bottom [list cs $csbot cf $vout] \
    -dummy $vss -sides {cs north cf south}
kirnoise::guardring integrator_caps_ring -tap ptap -net $vss -cell integrator_caps

# FLOORPLAN
#
#   vss rail over the outer ring ---------------------------------------
#            | S1 |  |  Cs bars                          |           |
#   clocks   | S2 |  |  Cs and Cf interleaved in a       |           |
#   and vin  | S3 |  |  dummy ring, ptap ring            |  vss down |
#   vcm      | S4 |  |  Cf bars                          |  the east |
#   vdd rail over the OTA's top -------------------------------  edge |
#   Cb   | OTA rows and pair                        Rz | Cc          |
#   vss rail over the outer ring ---------------------------------------
#
# Plan coordinates have the OTA at the origin. The virtual ground drops
# from Cf's top bar straight onto the OTA's inn track beside the column.

set riser 3.0
set gategap 2.5
set channel 1.5
set rail 3.0
set sidemargin 3.0
set topmargin 1.0
set bottommargin 1.5
set overhang 0.75
set tiepitch 6.0

lassign $ota ox1 oy1 ox2 oy2
set vgx [kirnoise::snap [expr {[lindex $label($inn) 1] + 1.0}]]
set vcmx [lindex $label($inp) 1]

# Array: Cf's top bar begins just west of the drop
lassign [kirnoise::box integrator_caps_ring] ax1 ay1 ax2 ay2
lassign [kirnoise::box integrator_caps] cx1 cy1 cx2 cy2
set expansion [expr {$cx1 - $ax1}]
set arrayleft [kirnoise::snap [expr {$vgx - $expansion - 1.5}]]
set arrayx [kirnoise::snap [expr {$arrayleft - $ax1}]]
set base [kirnoise::snap [expr {$oy2 + $riser}]]
set arrayy [kirnoise::snap [expr {$base - $ay1}]]

# Switch column, east edges in line, S1 on top
set channelx [kirnoise::snap [expr {$arrayleft - $channel}]]
set columneast [kirnoise::snap [expr {$channelx - 1.0}]]
set cursor $base
foreach name {xs4 xs3 xs2 xs1} {
    lassign [kirnoise::box integrator_$name] gx1 gy1 gx2 gy2
    set gatex($name) [kirnoise::snap [expr {$columneast - $gx2}]]
    set gatey($name) [kirnoise::snap [expr {$cursor - $gy1}]]
    set cursor [expr {$gatey($name) + $gy2 + $gategap}]
}
set columntop [expr {$cursor - $gategap}]

# The west channel for vcm passes west of S3 and S4
set westmost [tcl::mathfunc::min {*}[lmap name {xs1 xs2 xs3 xs4} {
    expr {$gatex($name) + [lindex [kirnoise::box integrator_$name] 0]}}]]
set vcmwest [kirnoise::snap [expr {min($gatex(xs3) + [lindex [kirnoise::box integrator_xs3] 0], \
                              $gatex(xs4) + [lindex [kirnoise::box integrator_xs4] 0]) - 1.5}]]

set content [list [expr {min($ox1, $vcmwest - 1.0, $westmost - 1.0)}] [expr {$oy1 - $bottommargin}] \
    [expr {max($ox2, $arrayx + $ax2) + $sidemargin}] \
    [expr {max($columntop, $arrayy + $ay2) + $topmargin}]]
lassign $content kx1 ky1 kx2 ky2

# Shift so that the block's corner lies at the origin. The supply rails
# reach past the outer ring, so that the top-metal pads of the via stacks
# on its bands stay inside them.
set dx [kirnoise::snap [expr {$expansion + $overhang - $kx1}]]
set dy [kirnoise::snap [expr {$expansion + $overhang - $ky1}]]
kirnoise::guardring integrator_ring -tap ptap -net $vss \
    -box [lmap v [list [expr {$kx1 + $dx}] [expr {$ky1 + $dy}] [expr {$kx2 + $dx}] [expr {$ky2 + $dy}]] {kirnoise::snap $v}]
lassign [kirnoise::box integrator_ring] bx1 by1 bx2 by2
set width [kirnoise::snap [expr {$bx2 + $overhang}]]
set height [kirnoise::snap [expr {$by2 + $overhang}]]

magic::cellname create $top
magic::load $top

# PLACEMENT
kirnoise::place integrator_ring 0 0 ring
kirnoise::place kirnoise_ota [kirnoise::snap $dx] [kirnoise::snap $dy] ota
kirnoise::place integrator_caps_ring [kirnoise::snap [expr {$arrayx + $dx}]] [kirnoise::snap [expr {$arrayy + $dy}]] caps
foreach name {xs1 xs2 xs3 xs4} {
    set gatex($name) [kirnoise::snap [expr {$gatex($name) + $dx}]]
    set gatey($name) [kirnoise::snap [expr {$gatey($name) + $dy}]]
    kirnoise::place integrator_$name $gatex($name) $gatey($name) $name
}
foreach net [array names label] {
    lassign $label($net) metal x y
    set label($net) [list $metal [kirnoise::snap [expr {$x + $dx}]] [kirnoise::snap [expr {$y + $dy}]]]
}
set vgx [kirnoise::snap [expr {$vgx + $dx}]]
set vcmx [kirnoise::snap [expr {$vcmx + $dx}]]
set vcmwest [kirnoise::snap [expr {$vcmwest + $dx}]]
set channelx [kirnoise::snap [expr {$channelx + $dx}]]
set otatop [kirnoise::snap [expr {$oy2 + $dy}]]
set otaright [kirnoise::snap [expr {$ox2 + $dx}]]
set otaleft [kirnoise::snap [expr {$ox1 + $dx}]]

# ROUTING

# Straps of the given metal, each a straight piece between two points
proc wire {metal points {width 0.5}} {
    set w [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq {}} {
            break
        }
        kirnoise::strap $metal [expr {min($x1, $x2) - $w}] [expr {min($y1, $y2) - $w}] \
            [expr {max($x1, $x2) + $w}] [expr {max($y1, $y2) + $w}]
    }
}

foreach name {xs1 xs2 xs3 xs4} {
    set astrap($name) [port_of $name $west($name) m3 left integrator_$name]
    set bstrap($name) [port_of $name $east($name) m3 right integrator_$name]
    set clockport($name) [port_of $name $clock($name) m2 left integrator_$name]
}
set bar(vg) [port_of caps $vg m5 bottom]
set bar(vout) [port_of caps $vout m3 bottom]
set bar(cs_top) [port_of caps $cstop m5 top]
set bar(cs_bot) [port_of caps $csbot m3 top]

# Virtual ground on fourth metal: inn, Cf's top bar, S4
lassign $label($inn) -> x inny
kirnoise::via m2 m4 $vgx $inny h
set vgy [kirnoise::centre_y $bar(vg)]
wire m4 [list $vgx $inny $vgx $vgy]
kirnoise::via m4 m5 $vgx $vgy v
set bx [kirnoise::centre_x $bstrap(xs4)]
if {$vgy < [lindex $bstrap(xs4) 1] + 0.5 || $vgy > [lindex $bstrap(xs4) 3] - 0.5} {
    error "layout: Cf's top bar at $vgy misses S4's B strap"
}
kirnoise::via m3 m4 $bx $vgy v
wire m4 [list $bx $vgy $vgx $vgy]
kirnoise::label $vg m4 [expr {$vgx - 0.25}] [expr {$vgy - 3.0}] [expr {$vgx + 0.25}] [expr {$vgy - 2.0}]

# Output: OTA, Cf's bottom bar and the east edge. The drop keeps 2.5 um
# west of the OTA's out strap, clear of Rz's fourth-metal strap above it.
lassign $label($out) metal outx outy
if {$metal ne "m3"} {
    error "layout: the OTA's out is on $metal, expected m3"
}
set outdrop [kirnoise::snap [expr {$outx - 2.5}]]
set bary [kirnoise::centre_y $bar(vout)]
set porty [kirnoise::snap [expr {$otatop + 1.5}]]
kirnoise::via m3 m4 $outx $outy v
kirnoise::via m3 m4 $outdrop $bary v
wire m4 [list $outx $outy $outdrop $outy $outdrop $bary]
wire m4 [list $outdrop $porty [expr {$width - 0.25}] $porty]
kirnoise::label $vout m4 [expr {$width - 0.5}] [expr {$porty - 0.25}] $width [expr {$porty + 0.25}] -port

# Analog ground: inp, the west edge, S3 and S2. It rises west of the
# pair, clear of Cb, and crosses only the clock of S4 on its way up.
lassign $label($inp) -> x inpy
set vcmdown [kirnoise::snap [expr {$vcmx - 7.3}]]
set busy [kirnoise::snap [expr {$otatop + 1.2}]]
kirnoise::via m2 m3 $vcmx $inpy h
wire m3 [list $vcmx $inpy $vcmdown $inpy $vcmdown $busy 0.15 $busy] 0.3
set foot [lindex $astrap(xs3) 1]
wire m3 [list $vcmwest $busy $vcmwest [expr {$foot - 0.15}] [lindex $astrap(xs3) 2] [expr {$foot - 0.15}]] 0.3
kirnoise::strap m3 [lindex $astrap(xs2) 0] [lindex $astrap(xs3) 3] [lindex $astrap(xs3) 2] [lindex $astrap(xs2) 1]
kirnoise::label $vcm m3 0 [expr {$busy - 0.15}] 0.5 [expr {$busy + 0.15}] -port

# Top plates of Cs: bar, channel, S3 and S4, crossing in the gap below S3
# away from S4's clock
set cstopy [kirnoise::centre_y $bar(cs_top)]
set cstopx [kirnoise::snap [expr {[lindex $bar(cs_top) 0] + 1.5}]]
set head [lindex $astrap(xs4) 3]
set crossy [kirnoise::snap [expr {$head + 0.5}]]
set ax [kirnoise::centre_x $astrap(xs4)]
kirnoise::strap m3 [lindex $astrap(xs4) 0] $head [lindex $astrap(xs4) 2] [expr {$head + 0.9}]
kirnoise::via m3 m4 $ax $crossy v
kirnoise::via m4 m5 $cstopx $cstopy v
wire m4 [list $cstopx $cstopy $channelx $cstopy $channelx $crossy $ax $crossy]
set joiny [kirnoise::snap [expr {[lindex $bstrap(xs3) 1] + 0.6}]]
set bx [kirnoise::centre_x $bstrap(xs3)]
kirnoise::via m3 m4 $bx $joiny v
wire m4 [list $bx $joiny $channelx $joiny]
kirnoise::label $cstop m4 [expr {$channelx - 0.25}] [expr {$joiny + 2.0}] [expr {$channelx + 0.25}] [expr {$joiny + 3.0}]

# Bottom plates of Cs
kirnoise::strap m3 [lindex $bstrap(xs2) 0] [lindex $bstrap(xs2) 3] [lindex $bstrap(xs1) 2] [lindex $bstrap(xs1) 1]
set csboty [kirnoise::centre_y $bar(cs_bot)]
set strapend [expr {max([lindex $bstrap(xs1) 3], $csboty + 0.3)}]
kirnoise::strap m3 [lindex $bstrap(xs1) 0] [lindex $bstrap(xs1) 1] [lindex $bstrap(xs1) 2] $strapend
kirnoise::strap m3 [lindex $bstrap(xs1) 0] [expr {$csboty - 0.3}] [expr {[lindex $bar(cs_bot) 0] + 0.5}] [expr {$csboty + 0.3}]
kirnoise::label $csbot m3 [lindex $bstrap(xs1) 2] [expr {$csboty - 0.3}] [expr {[lindex $bstrap(xs1) 2] + 0.6}] [expr {$csboty + 0.3}]

# Input, below S1's clock
set viny [kirnoise::snap [expr {[lindex $astrap(xs1) 1] + 2.0}]]
kirnoise::strap m3 0 [expr {$viny - 0.15}] [lindex $astrap(xs1) 2] [expr {$viny + 0.15}]
kirnoise::label $vin m3 0 [expr {$viny - 0.15}] 0.5 [expr {$viny + 0.15}] -port

# Clocks
foreach name {xs1 xs2 xs3 xs4} {
    lassign $clockport($name) x1 y1 x2 y2
    kirnoise::strap m2 0 $y1 $x2 $y2
    kirnoise::label $clock($name) m2 0 $y1 0.5 $y2 -port
}

# Bias current
lassign $label($ibias) metal biasx biasy
kirnoise::via $metal m4 $biasx $biasy h
wire m4 [list $biasx $biasy $biasx 0.25]
kirnoise::label $ibias m4 [expr {$biasx - 0.25}] 0 [expr {$biasx + 0.25}] 0.5 -port

# Dummy ring to the array's guard ring. The stacks sit 0.05 um outside the
# band's centre line, so that their third-metal pads keep 0.4 um from the
# dummies' wide bottom plates.
set ringwest [kirnoise::centre_x [kirnoise::ring_side caps left]]
set ringeast [kirnoise::centre_x [kirnoise::ring_side caps right]]
foreach corner [kirnoise::port_rects caps $vss m4 {} integrator_caps] {
    lassign $corner x1 y1 x2 y2
    set y [kirnoise::centre_y $corner]
    set x [expr {abs($x1 - $ringwest) < abs($x2 - $ringeast) ? $ringwest - 0.05 : $ringeast + 0.05}]
    kirnoise::via m1 m4 $x $y v
    wire m4 [list $x $y [kirnoise::centre_x $corner] $y] 1.0
}

# SUPPLY
#
# vss runs on the top metal along the bottom edge over the OTA's rail, along
# the top edge and down the east edge, over the outer ring's bands. vdd is
# the OTA's top rail, drawn on to the west edge. The block draws about
# 0.3 mA, so the width comes from the top metal's rules and the via stacks,
# not from the current.

set sidestrap 2.2
lassign $label($vss) -> x vssy
lassign $label($vdd) -> x vddy
set bottomrail [kirnoise::snap [expr {$vssy + $rail / 2.0}]]
set toprail [kirnoise::snap [expr {$height - 2.0}]]
kirnoise::strap m5 0 0 $width $bottomrail
kirnoise::strap m5 0 $toprail $width $height
kirnoise::strap m5 [expr {$width - $sidestrap}] 0 $width $height
kirnoise::strap m5 0 [expr {$vddy - $rail / 2.0}] $otaleft [expr {$vddy + $rail / 2.0}]
if {$otaright + 1.6 > $width - $sidestrap} {
    error "layout: the east vss strap comes within 1.6 um of the OTA's vdd rail"
}

# Via stacks along a ring band, clear of the given positions
proc ties {band direction keepclear} {
    lassign $band x1 y1 x2 y2
    set stacks 0
    if {$direction eq "h"} {
        set from [expr {$x1 + 3.0}]
        set to [expr {$x2 - 3.0}]
        set fixed [kirnoise::centre_y $band]
    } else {
        set from [expr {$y1 + 3.0}]
        set to [expr {$y2 - 3.0}]
        set fixed [kirnoise::centre_x $band]
    }
    set count [expr {max(1, int(($to - $from) / $::tiepitch))}]
    for {set k 0} {$k <= $count} {incr k} {
        set at [kirnoise::snap [expr {$from + $k * ($to - $from) / $count}]]
        if {![kirnoise::clear_of $at $keepclear 2.0]} {
            continue
        }
        if {$direction eq "h"} {
            kirnoise::via m1 m5 $at $fixed h
        } else {
            kirnoise::via m1 m5 $fixed $at v
        }
        incr stacks
    }
    return $stacks
}

set stacks 0
incr stacks [ties [kirnoise::ring_side ring bottom] h [list $biasx]]
incr stacks [ties [kirnoise::ring_side ring top] h {}]
incr stacks [ties [kirnoise::ring_side ring right] v [list $porty]]

# Switch column: vss over the NMOS rings, vdd over the PMOS rings. The
# stacks sit on the bottom bands only, because the gates' clock risers on
# third metal end close to the top bands.
proc shared {net} {
    set spans {}
    foreach name {xs1 xs2 xs3 xs4} {
        set band [port_of $name $net m1 top]
        lappend spans [list [lindex $band 0] [lindex $band 2]]
    }
    return [list [tcl::mathfunc::max {*}[lmap s $spans {lindex $s 0}]] \
                 [tcl::mathfunc::min {*}[lmap s $spans {lindex $s 1}]]]
}
# Both keep to the west side of their rings, away from the B straps.
set columnstrap 1.6
lassign [shared $vss] nx1 nx2
lassign [shared $vdd] px1 px2
set nx [kirnoise::snap [expr {$nx1 + $columnstrap / 2.0}]]
set px [kirnoise::snap [expr {$px1 + $columnstrap / 2.0}]]
if {$px - $nx < $columnstrap + 1.6 || $nx2 - $nx1 < $columnstrap || $px2 - $px1 < $columnstrap} {
    error "layout: the switch rings leave no room for their supply straps"
}
set lowest {}
foreach name {xs1 xs2 xs3 xs4} {
    set band [port_of $name $vss m1 bottom]
    kirnoise::via m1 m5 $nx [kirnoise::centre_y $band] v
    lappend lowest [kirnoise::centre_y $band]
    incr stacks
}
set foot [kirnoise::snap [expr {[tcl::mathfunc::min {*}$lowest] - 1.41}]]
kirnoise::strap m5 [expr {$nx - $columnstrap / 2.0}] $foot [expr {$nx + $columnstrap / 2.0}] $toprail
set highest {}
foreach name {xs1 xs2 xs3 xs4} {
    set y [kirnoise::centre_y [port_of $name $vdd m1 bottom]]
    kirnoise::via m1 m5 $px $y v
    lappend highest $y
    incr stacks
}
set head [kirnoise::snap [expr {[tcl::mathfunc::max {*}$highest] + 1.41}]]
kirnoise::strap m5 [expr {$px - $columnstrap / 2.0}] [expr {$vddy - $rail / 2.0}] [expr {$px + $columnstrap / 2.0}] $head

# Array ring: a strap 1.6 um clear of the bars' ends, tied to the east
# band by first-metal tabs
set eastband [kirnoise::ring_side caps right]
set barend [lindex $bar(vg) 2]
set tiex [kirnoise::snap [expr {$barend + 1.6 + $columnstrap / 2.0 + 0.05}]]
set bottomband [kirnoise::ring_side caps bottom]
set arraybottom [kirnoise::snap [expr {[kirnoise::centre_y $bottomband] - $columnstrap / 2.0}]]
kirnoise::strap m5 [expr {$tiex - $columnstrap / 2.0}] $arraybottom [expr {$tiex + $columnstrap / 2.0}] $toprail
# A vss strip over the array ring's bottom band screens Cf's top bar from
# the OTA's vdd rail below it.
set bottomy [kirnoise::centre_y $bottomband]
kirnoise::strap m5 [lindex $bottomband 0] [expr {$bottomy - $columnstrap / 2.0}] [expr {$tiex + $columnstrap / 2.0}] [expr {$bottomy + $columnstrap / 2.0}]
incr stacks [ties $bottomband h [list $vgx $outdrop]]
set count [expr {max(1, int(([lindex $eastband 3] - [lindex $eastband 1] - 3.0) / $tiepitch))}]
for {set k 0} {$k <= $count} {incr k} {
    set y [kirnoise::snap [expr {[lindex $eastband 1] + 1.5 + $k * ([lindex $eastband 3] - [lindex $eastband 1] - 3.0) / $count}]]
    kirnoise::strap m1 [lindex $eastband 2] [expr {$y - 0.25}] [expr {$tiex + 0.3}] [expr {$y + 0.25}]
    kirnoise::via m1 m5 $tiex $y v
    incr stacks
}

# PORT LABELS OF THE SUPPLIES
kirnoise::label $vss m5 0 0.5 1.0 1.5 -port
kirnoise::label $vss m5 [expr {$width - 1.0}] 0.5 $width 1.5 -port
kirnoise::label $vdd m5 0 [expr {$vddy - 0.5}] 1.0 [expr {$vddy + 0.5}] -port

kirnoise::gds $top [file join [pwd] $build $top.gds]
puts "layout: wrote [file join $build $top.gds], [format %.2f $width] by [format %.2f $height] um,\
      Cs and Cf in [dict get [kirnoise::describe integrator_caps] rows] rows, $stacks supply via stacks"

} message]} {
    puts stderr "layout: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
