# KIRNOISE_INTEGRATOR LAYOUT ON SKY130
#
# Sizes come only from the schematic netlist, read by instance name. The
# OTA comes in as its own GDS. This script fixes only the arrangement.

lappend auto_path [file join [pwd] lib]
package require kirnoise

set build build/integrator/sky130
set top kirnoise_integrator
set ota_gds build/ota/sky130/kirnoise_ota.gds

if {[catch {

kirnoise::kit sky130
kirnoise::configure -output [file join [pwd] $build primitives]
set netlist_file [file join $build $top.spice]
set netlist [kirnoise::netlist read $netlist_file $top]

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
        lassign [kirnoise::netlist nets $gate $name] drain - source
        set role [kirnoise::role_of [kirnoise::netlist model $gate $name]]
        set kind [expr {[string match nmos* $role] ? "n" : "p"}]
        set part [expr {[lsort [list $drain $source]] eq [lsort [list $a $b]] ? "switch" : "inverter"}]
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
    lassign [kirnoise::netlist nets $netlist $name] top_net bottom_net
    set m [kirnoise::netlist param $netlist $name m]
    set mf [kirnoise::netlist param $netlist $name MF]
    if {$m != $mf} {
        error "layout: $name has m = $m and MF = $mf, which should agree"
    }
    return [dict create w [kirnoise::netlist param $netlist $name W] \
        l [kirnoise::netlist param $netlist $name L] units [expr {int($m)}] \
        top $top_net bottom $bottom_net model [kirnoise::netlist model $netlist $name]]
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
    lassign [gate_nets $netlist_file $netlist $name] vdd vss clock($name) a($name) b($name)
}

# OTA pins by its own port names
set ota_ports [dict get [kirnoise::netlist read $netlist_file [kirnoise::netlist model $netlist xota]] ports]
foreach port $ota_ports net [kirnoise::netlist nets $netlist xota] {
    set pin($net) $port
}
lassign [kirnoise::netlist nets $netlist xota] - - ibias inp inn out
set vg [dict get $cf top]
set vout [dict get $cf bottom]
set plate_top [dict get $cs top]
set plate_bottom [dict get $cs bottom]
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
foreach {name near} [list xs1 [list $plate_bottom] xs2 [list $plate_bottom] xs3 [list $plate_top] xs4 [list $vg]] {
    set pair [facing $a($name) $b($name) $near]
    if {$pair eq {}} {
        error "layout: $name joins $a($name) and $b($name), not one of {$near} and another net"
    }
    lassign $pair west($name) east($name)
}
if {$west(xs4) ne $plate_top || $west(xs2) ne $west(xs3)} {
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
gds read [file join [pwd] $ota_gds]
if {[cellname list exists kirnoise_ota] eq "0"} {
    error "layout: $ota_gds holds no cell kirnoise_ota"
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

# Each switch is drawn from its own gate's sizes
foreach name {xs1 xs2 xs3 xs4} {
    set options [tgate_options [gate_sizes $netlist_file [kirnoise::netlist model $netlist $name]]]
    kirnoise::tgate integrator_$name {*}$options -supplies [list $vdd $vss] \
        -nets [list $clock($name) $west($name) $east($name)]
}

# Cs on the north side towards S1 to S3, Cf on the south side towards the OTA
kirnoise::caparray integrator_caps -device [kirnoise::role_of [dict get $cs model]] \
    -w [dict get $cs w] -l [dict get $cs l] \
    -groups [list cs [dict get $cs units] cf [dict get $cf units]] \
    -top [list cs $plate_top cf $vg] -bottom [list cs $plate_bottom cf $vout] \
    -dummy $vss -sides {cs north cf south}
kirnoise::guardring integrator_caps_ring -tap ptap -net $vss -cell integrator_caps

# FLOORPLAN
#
#   vss rail over the outer ring ---------------------------------------
#   vss   |     |    S1    |  |  Cs bars                   |           |
#   down  | clocks    | S2 |  |  Cs and Cf interleaved     |           |
#   the   | and vin   | S3 |  |  in a dummy ring,          |  vss down |
#   west  | vcm, vdd  | S4 |  |  ptap ring, Cf bars        |  the east |
#   vdd rail over the OTA's top -------------------------------  edge |
#   Cb   | OTA rows and pair                        Rz | Cc          |
#   vss rail over the outer ring ---------------------------------------
#
# Plan coordinates have the OTA at the origin. The virtual ground drops
# from Cf's top bar straight onto the OTA's inn track beside the column.
# The gates' east edges are in line, so a wider S1 reaches further west.

set riser 3.0
set gate_gap 2.5
set channel 1.5
set rail 3.0
set side_margin 3.0
set top_margin 1.0
set bottom_margin 1.5
set overhang 0.75
set tie_pitch 6.0

lassign $ota ota_x1 ota_y1 ota_x2 ota_y2
set vg_drop_x [kirnoise::snap [expr {[lindex $label($inn) 1] + 1.0}]]
set inp_x [lindex $label($inp) 1]

# Array: Cf's top bar begins just west of the drop
lassign [kirnoise::box integrator_caps_ring] ring_x1 ring_y1 ring_x2 ring_y2
lassign [kirnoise::box integrator_caps] caps_x1 caps_y1 caps_x2 caps_y2
set expansion [expr {$caps_x1 - $ring_x1}]
set array_left [kirnoise::snap [expr {$vg_drop_x - $expansion - 1.5}]]
set array_x [kirnoise::snap [expr {$array_left - $ring_x1}]]
set base [kirnoise::snap [expr {$ota_y2 + $riser}]]
set array_y [kirnoise::snap [expr {$base - $ring_y1}]]

# Switch column, east edges in line, S1 on top
set channel_x [kirnoise::snap [expr {$array_left - $channel}]]
set column_east [kirnoise::snap [expr {$channel_x - 1.0}]]
set cursor $base
foreach name {xs4 xs3 xs2 xs1} {
    lassign [kirnoise::box integrator_$name] gate_x1 gate_y1 gate_x2 gate_y2
    set gate_x($name) [kirnoise::snap [expr {$column_east - $gate_x2}]]
    set gate_y($name) [kirnoise::snap [expr {$cursor - $gate_y1}]]
    set cursor [expr {$gate_y($name) + $gate_y2 + $gate_gap}]
}
set column_top [expr {$cursor - $gate_gap}]

# The west channel for vcm passes west of S3 and S4
set westmost [tcl::mathfunc::min {*}[lmap name {xs1 xs2 xs3 xs4} {
    expr {$gate_x($name) + [lindex [kirnoise::box integrator_$name] 0]}}]]
set vcm_channel_x [kirnoise::snap [expr {min($gate_x(xs3) + [lindex [kirnoise::box integrator_xs3] 0], \
                              $gate_x(xs4) + [lindex [kirnoise::box integrator_xs4] 0]) - 1.5}]]

set content [list [expr {min($ota_x1, $vcm_channel_x - 1.0, $westmost - 1.0)}] [expr {$ota_y1 - $bottom_margin}] \
    [expr {max($ota_x2, $array_x + $ring_x2) + $side_margin}] \
    [expr {max($column_top, $array_y + $ring_y2) + $top_margin}]]
lassign $content content_x1 content_y1 content_x2 content_y2

# Shift so that the block's corner lies at the origin. The supply rails
# reach past the outer ring, so that the top-metal pads of the via stacks
# on its bands stay inside them.
set dx [kirnoise::snap [expr {$expansion + $overhang - $content_x1}]]
set dy [kirnoise::snap [expr {$expansion + $overhang - $content_y1}]]
kirnoise::guardring integrator_ring -tap ptap -net $vss \
    -box [lmap v [list [expr {$content_x1 + $dx}] [expr {$content_y1 + $dy}] [expr {$content_x2 + $dx}] [expr {$content_y2 + $dy}]] {kirnoise::snap $v}]
lassign [kirnoise::box integrator_ring] block_x1 block_y1 block_x2 block_y2
set width [kirnoise::snap [expr {$block_x2 + $overhang}]]
set height [kirnoise::snap [expr {$block_y2 + $overhang}]]

magic::cellname create $top
magic::load $top

# PLACEMENT
kirnoise::place integrator_ring 0 0 ring
kirnoise::place kirnoise_ota [kirnoise::snap $dx] [kirnoise::snap $dy] ota
kirnoise::place integrator_caps_ring [kirnoise::snap [expr {$array_x + $dx}]] [kirnoise::snap [expr {$array_y + $dy}]] caps
foreach name {xs1 xs2 xs3 xs4} {
    set gate_x($name) [kirnoise::snap [expr {$gate_x($name) + $dx}]]
    set gate_y($name) [kirnoise::snap [expr {$gate_y($name) + $dy}]]
    kirnoise::place integrator_$name $gate_x($name) $gate_y($name) $name
}
foreach net [array names label] {
    lassign $label($net) metal x y
    set label($net) [list $metal [kirnoise::snap [expr {$x + $dx}]] [kirnoise::snap [expr {$y + $dy}]]]
}
set vg_drop_x [kirnoise::snap [expr {$vg_drop_x + $dx}]]
set inp_x [kirnoise::snap [expr {$inp_x + $dx}]]
set vcm_channel_x [kirnoise::snap [expr {$vcm_channel_x + $dx}]]
set channel_x [kirnoise::snap [expr {$channel_x + $dx}]]
set ota_top [kirnoise::snap [expr {$ota_y2 + $dy}]]
set ota_right [kirnoise::snap [expr {$ota_x2 + $dx}]]
set ota_left [kirnoise::snap [expr {$ota_x1 + $dx}]]

# ROUTING

# Straps of the given metal, each a straight piece between two points,
# returned as rectangles
proc wire {metal points {width 0.5}} {
    set half [expr {$width / 2.0}]
    set pieces {}
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq {}} {
            break
        }
        set piece [list [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]]
        kirnoise::strap $metal {*}$piece
        lappend pieces $piece
    }
    return $pieces
}

foreach name {xs1 xs2 xs3 xs4} {
    set a_strap($name) [port_of $name $west($name) m3 left integrator_$name]
    set b_strap($name) [port_of $name $east($name) m3 right integrator_$name]
    set clock_port($name) [port_of $name $clock($name) m2 left integrator_$name]
}
set bar(vg) [port_of caps $vg m5 bottom]
set bar(vout) [port_of caps $vout m3 bottom]
set bar(cs_top) [port_of caps $plate_top m5 top]
set bar(cs_bot) [port_of caps $plate_bottom m3 top]

# Virtual ground on fourth metal: inn, Cf's top bar, S4
lassign $label($inn) -> x inn_y
kirnoise::via m2 m4 $vg_drop_x $inn_y h
set vg_bar_y [kirnoise::centre_y $bar(vg)]
set vg_route [wire m4 [list $vg_drop_x $inn_y $vg_drop_x $vg_bar_y]]
kirnoise::via m4 m5 $vg_drop_x $vg_bar_y v
set b_strap_x [kirnoise::centre_x $b_strap(xs4)]
if {$vg_bar_y < [lindex $b_strap(xs4) 1] + 0.5 || $vg_bar_y > [lindex $b_strap(xs4) 3] - 0.5} {
    error "layout: Cf's top bar at $vg_bar_y misses S4's B strap"
}
kirnoise::via m3 m4 $b_strap_x $vg_bar_y v
lappend vg_route {*}[wire m4 [list $b_strap_x $vg_bar_y $vg_drop_x $vg_bar_y]] $b_strap(xs4) $bar(vg)
kirnoise::label $vg m4 [expr {$vg_drop_x - 0.25}] [expr {$vg_bar_y - 3.0}] [expr {$vg_drop_x + 0.25}] [expr {$vg_bar_y - 2.0}]

# Output: OTA, Cf's bottom bar and the east edge. The drop keeps 2.5 um
# west of the OTA's out strap, clear of Rz's fourth-metal strap above it.
lassign $label($out) metal out_x out_y
if {$metal ne "m3"} {
    error "layout: the OTA's out is on $metal, expected m3"
}
set out_drop_x [kirnoise::snap [expr {$out_x - 2.5}]]
set vout_bar_y [kirnoise::centre_y $bar(vout)]
set vout_port_y [kirnoise::snap [expr {$ota_top + 1.5}]]
kirnoise::via m3 m4 $out_x $out_y v
kirnoise::via m3 m4 $out_drop_x $vout_bar_y v
wire m4 [list $out_x $out_y $out_drop_x $out_y $out_drop_x $vout_bar_y]
wire m4 [list $out_drop_x $vout_port_y [expr {$width - 0.25}] $vout_port_y]
kirnoise::label $vout m4 [expr {$width - 0.5}] [expr {$vout_port_y - 0.25}] $width [expr {$vout_port_y + 0.25}] -port

# Analog ground: inp, the west edge, S3 and S2. It rises west of the
# pair, clear of Cb, and crosses only the clock of S4 on its way up.
lassign $label($inp) -> x inp_y
set vcm_riser_x [kirnoise::snap [expr {$inp_x - 7.3}]]
set vcm_bus_y [kirnoise::snap [expr {$ota_top + 1.2}]]
kirnoise::via m2 m3 $inp_x $inp_y h
wire m3 [list $inp_x $inp_y $vcm_riser_x $inp_y $vcm_riser_x $vcm_bus_y 0.15 $vcm_bus_y] 0.3
set a_strap_foot [lindex $a_strap(xs3) 1]
wire m3 [list $vcm_channel_x $vcm_bus_y $vcm_channel_x [expr {$a_strap_foot - 0.15}] \
    [lindex $a_strap(xs3) 2] [expr {$a_strap_foot - 0.15}]] 0.3
kirnoise::strap m3 [lindex $a_strap(xs2) 0] [lindex $a_strap(xs3) 3] [lindex $a_strap(xs3) 2] [lindex $a_strap(xs2) 1]
kirnoise::label $vcm m3 0 [expr {$vcm_bus_y - 0.15}] 0.5 [expr {$vcm_bus_y + 0.15}] -port

# Top plates of Cs: bar, channel, S3 and S4, crossing in the gap below S3
# away from S4's clock
set plate_top_y [kirnoise::centre_y $bar(cs_top)]
set plate_top_x [kirnoise::snap [expr {[lindex $bar(cs_top) 0] + 1.5}]]
set a_strap_head [lindex $a_strap(xs4) 3]
set cross_y [kirnoise::snap [expr {$a_strap_head + 0.5}]]
set a_strap_x [kirnoise::centre_x $a_strap(xs4)]
kirnoise::strap m3 [lindex $a_strap(xs4) 0] $a_strap_head [lindex $a_strap(xs4) 2] [expr {$a_strap_head + 0.9}]
kirnoise::via m3 m4 $a_strap_x $cross_y v
kirnoise::via m4 m5 $plate_top_x $plate_top_y v
wire m4 [list $plate_top_x $plate_top_y $channel_x $plate_top_y $channel_x $cross_y $a_strap_x $cross_y]
set join_y [kirnoise::snap [expr {[lindex $b_strap(xs3) 1] + 0.6}]]
set b_strap_x [kirnoise::centre_x $b_strap(xs3)]
kirnoise::via m3 m4 $b_strap_x $join_y v
wire m4 [list $b_strap_x $join_y $channel_x $join_y]
kirnoise::label $plate_top m4 [expr {$channel_x - 0.25}] [expr {$join_y + 2.0}] [expr {$channel_x + 0.25}] [expr {$join_y + 3.0}]

# Bottom plates of Cs
kirnoise::strap m3 [lindex $b_strap(xs2) 0] [lindex $b_strap(xs2) 3] [lindex $b_strap(xs1) 2] [lindex $b_strap(xs1) 1]
set plate_bottom_y [kirnoise::centre_y $bar(cs_bot)]
set strap_end [expr {max([lindex $b_strap(xs1) 3], $plate_bottom_y + 0.3)}]
kirnoise::strap m3 [lindex $b_strap(xs1) 0] [lindex $b_strap(xs1) 1] [lindex $b_strap(xs1) 2] $strap_end
kirnoise::strap m3 [lindex $b_strap(xs1) 0] [expr {$plate_bottom_y - 0.3}] [expr {[lindex $bar(cs_bot) 0] + 0.5}] [expr {$plate_bottom_y + 0.3}]
kirnoise::label $plate_bottom m3 [lindex $b_strap(xs1) 2] [expr {$plate_bottom_y - 0.3}] [expr {[lindex $b_strap(xs1) 2] + 0.6}] [expr {$plate_bottom_y + 0.3}]

# Input, below S1's clock
set vin_y [kirnoise::snap [expr {[lindex $a_strap(xs1) 1] + 2.0}]]
kirnoise::strap m3 0 [expr {$vin_y - 0.15}] [lindex $a_strap(xs1) 2] [expr {$vin_y + 0.15}]
kirnoise::label $vin m3 0 [expr {$vin_y - 0.15}] 0.5 [expr {$vin_y + 0.15}] -port

# Clocks
foreach name {xs1 xs2 xs3 xs4} {
    lassign $clock_port($name) x1 y1 x2 y2
    kirnoise::strap m2 0 $y1 $x2 $y2
    kirnoise::label $clock($name) m2 0 $y1 0.5 $y2 -port
}

# Bias current
lassign $label($ibias) metal bias_x bias_y
kirnoise::via $metal m4 $bias_x $bias_y h
wire m4 [list $bias_x $bias_y $bias_x 0.25]
kirnoise::label $ibias m4 [expr {$bias_x - 0.25}] 0 [expr {$bias_x + 0.25}] 0.5 -port

# Dummy ring to the array's guard ring. The stacks sit 0.05 um outside the
# band's centre line, so that their third-metal pads keep 0.4 um from the
# dummies' wide bottom plates.
set ring_west [kirnoise::centre_x [kirnoise::ring_side caps left]]
set ring_east [kirnoise::centre_x [kirnoise::ring_side caps right]]
foreach corner [kirnoise::port_rects caps $vss m4 {} integrator_caps] {
    lassign $corner x1 y1 x2 y2
    set y [kirnoise::centre_y $corner]
    set x [expr {abs($x1 - $ring_west) < abs($x2 - $ring_east) ? $ring_west - 0.05 : $ring_east + 0.05}]
    kirnoise::via m1 m4 $x $y v
    wire m4 [list $x $y [kirnoise::centre_x $corner] $y] 1.0
}

# SUPPLY
#
# vss runs on the top metal along the bottom edge over the OTA's rail, along
# the top edge, down the east edge and down the west edge to the vdd rail,
# over the outer ring's bands. vdd is the OTA's top rail, drawn on to the
# west edge. The block draws about
# 0.3 mA, so the width comes from the top metal's rules and the via stacks,
# not from the current.

set side_strap 2.2
lassign $label($vss) -> x vss_y
lassign $label($vdd) -> x vdd_y
set bottom_rail [kirnoise::snap [expr {$vss_y + $rail / 2.0}]]
set top_rail [kirnoise::snap [expr {$height - 2.0}]]
kirnoise::strap m5 0 0 $width $bottom_rail
kirnoise::strap m5 0 $top_rail $width $height
kirnoise::strap m5 [expr {$width - $side_strap}] 0 $width $height
set vdd_metal [list [list 0 [expr {$vdd_y - $rail / 2.0}] $ota_left [expr {$vdd_y + $rail / 2.0}]]]
kirnoise::strap m5 {*}[lindex $vdd_metal end]
if {$ota_right + 1.6 > $width - $side_strap} {
    error "layout: the east vss strap comes within 1.6 um of the OTA's vdd rail"
}

# Via stacks along a ring band, clear of the given positions
proc ties {band direction keep_clear} {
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
    set count [expr {max(1, int(($to - $from) / $::tie_pitch))}]
    for {set k 0} {$k <= $count} {incr k} {
        set at [kirnoise::snap [expr {$from + $k * ($to - $from) / $count}]]
        if {![kirnoise::clear_of $at $keep_clear 2.0]} {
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
incr stacks [ties [kirnoise::ring_side ring bottom] h [list $bias_x]]
incr stacks [ties [kirnoise::ring_side ring top] h {}]
incr stacks [ties [kirnoise::ring_side ring right] v [list $vout_port_y]]

# Switch column: vss over the NMOS rings, vdd over the PMOS rings. The
# stacks sit on the bottom bands only, because the gates' clock risers on
# third metal end close to the top bands. Both keep to the west side of
# their rings, away from the B straps.
#
# No vdd crosses S4, whose switch rows and tracks carry vg. S4's PMOS ring
# takes vdd from the rail just below it. The strap over the PMOS rings of
# S3 to S1 rises west of the column and steps east over S4's inverter,
# above its switch tracks. S4's NMOS ring then takes vss on fourth metal
# from a strap along the west edge, under the rising vdd.
proc span {name net} {
    set band [port_of $name $net m1 top]
    return [list [lindex $band 0] [lindex $band 2]]
}
set column_strap 1.6
set upper_gates {xs1 xs2 xs3}

# Where vg lies in S4: from the lower edge of its switch rows to that of
# its inverter rows, above which the switch tracks end
foreach unit [dict get [kirnoise::describe integrator_xs4] units] {
    lassign [split [dict get $unit group] _] part
    lappend lower_edge($part) [expr {$gate_y(xs4) + [dict get $unit y] \
        - double([dict get $unit w]) / [dict get $unit nf] / 2.0}]
}
lassign [kirnoise::box integrator_xs4] x1 - x2
set vg_zone [list [expr {$gate_x(xs4) + $x1}] [tcl::mathfunc::min {*}$lower_edge(switch)] \
    [expr {$gate_x(xs4) + $x2}] [tcl::mathfunc::min {*}$lower_edge(inverter)]]

# vdd to S4 from the rail below. The stack lies along the band, so that
# its top-metal pad stays below the switch rows, and the strap ends in a
# cap over the pad at the metal's full width.
set band [port_of xs4 $vdd m1 bottom]
set x [kirnoise::snap [expr {[lindex $band 0] + 0.3}]]
set y [kirnoise::centre_y $band]
kirnoise::via m1 m5 $x $y h
incr stacks
lappend vdd_metal [list [expr {$x - $column_strap / 2.0}] [expr {$vdd_y - $rail / 2.0}] [expr {$x + $column_strap / 2.0}] $y] \
    [list [expr {$x - 1.41}] [expr {$y - $column_strap / 2.0}] [expr {$x + 1.41}] [expr {$y + $column_strap / 2.0}]]
foreach piece [lrange $vdd_metal end-1 end] {
    kirnoise::strap m5 {*}$piece
}

# vdd over the PMOS rings of S3 to S1
set pmos_left [tcl::mathfunc::max {*}[lmap name $upper_gates {lindex [span $name $vdd] 0}]]
set pmos_right [tcl::mathfunc::min {*}[lmap name $upper_gates {lindex [span $name $vdd] 1}]]
if {$pmos_right - $pmos_left < $column_strap} {
    error "layout: the PMOS rings of S1 to S3 leave no room for one vdd strap"
}
set vdd_strap_x [kirnoise::snap [expr {$pmos_left + $column_strap / 2.0}]]
set highest {}
foreach name $upper_gates {
    set y [kirnoise::centre_y [port_of $name $vdd m1 bottom]]
    kirnoise::via m1 m5 $vdd_strap_x $y v
    lappend highest $y
    incr stacks
}
set vdd_strap_top [kirnoise::snap [expr {[tcl::mathfunc::max {*}$highest] + 1.41}]]

# Its rise west of S4 and the vcm channel, and the step over S4's inverter
set rise_x [kirnoise::snap [expr {$vcm_channel_x - 1.15 - $column_strap / 2.0}]]
if {$rise_x - $column_strap / 2.0 < $side_strap + 1.6} {
    error "layout: the vdd rise west of S4 comes within 1.6 um of the west vss strap"
}
set step_top [kirnoise::snap [expr {[lindex $a_strap(xs4) 3] - 0.5}]]
set step_bottom [expr {$step_top - $column_strap}]
lappend vdd_metal \
    [list [expr {$rise_x - $column_strap / 2.0}] [expr {$vdd_y - $rail / 2.0}] [expr {$rise_x + $column_strap / 2.0}] $step_top] \
    [list [expr {$rise_x - $column_strap / 2.0}] $step_bottom [expr {$vdd_strap_x + $column_strap / 2.0}] $step_top] \
    [list [expr {$vdd_strap_x - $column_strap / 2.0}] $step_bottom [expr {$vdd_strap_x + $column_strap / 2.0}] $vdd_strap_top]
foreach piece [lrange $vdd_metal end-2 end] {
    kirnoise::strap m5 {*}$piece
}

# vss: one strap for each run of NMOS rings of S3 to S1, from the bottom up,
# that share room for it. A wider gate such as S1 starts a run of its own,
# and the straps below it pass over it to the top rail.
set runs {}
foreach name [lreverse $upper_gates] {
    lassign [span $name $vss] x1 x2
    if {[llength $runs]} {
        lassign [lindex $runs end] names run_left run_right
        set left [expr {max($run_left, $x1)}]
        set right [expr {min($run_right, $x2)}]
        if {$right - $left >= $column_strap} {
            lset runs end [list [linsert $names end $name] $left $right]
            continue
        }
    }
    if {$x2 - $x1 < $column_strap} {
        error "layout: the NMOS ring of $name leaves no room for a vss strap"
    }
    lappend runs [list [list $name] $x1 $x2]
}
foreach run $runs {
    lassign $run names x1 x2
    set vss_strap_x [kirnoise::snap [expr {$x1 + $column_strap / 2.0}]]
    if {abs($vdd_strap_x - $vss_strap_x) < $column_strap + 1.6} {
        error "layout: the vss strap over [join $names {, }] comes within 1.6 um of the vdd strap"
    }
    set lowest {}
    foreach name $names {
        set y [kirnoise::centre_y [port_of $name $vss m1 bottom]]
        kirnoise::via m1 m5 $vss_strap_x $y v
        lappend lowest $y
        incr stacks
    }
    set vss_strap_foot [kirnoise::snap [expr {[tcl::mathfunc::min {*}$lowest] - 1.41}]]
    if {$vss_strap_foot < $step_top + 1.6} {
        error "layout: the vss strap over [join $names {, }] comes within 1.6 um of the vdd step over S4"
    }
    kirnoise::strap m5 [expr {$vss_strap_x - $column_strap / 2.0}] $vss_strap_foot \
        [expr {$vss_strap_x + $column_strap / 2.0}] $top_rail
}

# vss along the west edge from above the vdd rail, and on to S4's NMOS ring.
# The stacks on the ring keep clear of the port wires at the edge.
set west_band [kirnoise::ring_side ring left]
set west_x [kirnoise::centre_x $west_band]
set west_bottom [kirnoise::snap [expr {$vdd_y + $rail / 2.0 + 1.6}]]
kirnoise::strap m5 0 $west_bottom $side_strap $top_rail
set band [port_of xs4 $vss m1 bottom]
set x [kirnoise::snap [expr {[lindex $band 0] + $column_strap / 2.0}]]
set y [kirnoise::centre_y $band]
set edge_wires [concat $vin_y $vcm_bus_y [lmap name {xs1 xs2 xs3 xs4} {kirnoise::centre_y $clock_port($name)}]]
if {![kirnoise::clear_of $y $edge_wires 2.0] || $y < $west_bottom + 1.41} {
    error "layout: S4's vss at $y comes close to a wire at the west edge or to the vdd rail"
}
kirnoise::via m1 m4 $x $y v
kirnoise::via m1 m5 $west_x $y v
wire m4 [list $west_x $y $x $y] 1.0
incr stacks [expr {1 + [ties [list [lindex $west_band 0] $west_bottom [lindex $west_band 2] $top_rail] v \
    [concat $edge_wires $y]]}]

# Array ring: a strap 1.6 um clear of the bars' ends, tied to the east
# band by first-metal tabs
set east_band [kirnoise::ring_side caps right]
set bar_end [lindex $bar(vg) 2]
set array_strap_x [kirnoise::snap [expr {$bar_end + 1.6 + $column_strap / 2.0 + 0.05}]]
set bottom_band [kirnoise::ring_side caps bottom]
set array_bottom [kirnoise::snap [expr {[kirnoise::centre_y $bottom_band] - $column_strap / 2.0}]]
kirnoise::strap m5 [expr {$array_strap_x - $column_strap / 2.0}] $array_bottom [expr {$array_strap_x + $column_strap / 2.0}] $top_rail
# A vss strip over the array ring's bottom band screens Cf's top bar from
# the OTA's vdd rail below it.
set bottom_y [kirnoise::centre_y $bottom_band]
kirnoise::strap m5 [lindex $bottom_band 0] [expr {$bottom_y - $column_strap / 2.0}] [expr {$array_strap_x + $column_strap / 2.0}] [expr {$bottom_y + $column_strap / 2.0}]
incr stacks [ties $bottom_band h [list $vg_drop_x $out_drop_x]]
set count [expr {max(1, int(([lindex $east_band 3] - [lindex $east_band 1] - 3.0) / $tie_pitch))}]
for {set k 0} {$k <= $count} {incr k} {
    set y [kirnoise::snap [expr {[lindex $east_band 1] + 1.5 + $k * ([lindex $east_band 3] - [lindex $east_band 1] - 3.0) / $count}]]
    kirnoise::strap m1 [lindex $east_band 2] [expr {$y - 0.25}] [expr {$array_strap_x + 0.3}] [expr {$y + 0.25}]
    kirnoise::via m1 m5 $array_strap_x $y v
    incr stacks
}

# VIRTUAL GROUND CLEAR OF VDD
#
# The OTA's fifth-metal vdd has a slot 1.5 um either side of the vg drop.
# No vdd metal of this cell may lie over vg's route or within that distance
# beside it, where it would couple the supply into the virtual ground, nor
# over S4's switch rows and tracks.
set slot 1.5
foreach piece $vdd_metal {
    lassign $piece x1 y1 x2 y2
    foreach part [concat $vg_route [list $vg_zone]] margin [concat [lmap part $vg_route {set slot}] 0.0] {
        lassign $part u1 v1 u2 v2
        if {$x1 < $u2 + $margin && $x2 > $u1 - $margin && $y1 < $v2 + $margin && $y2 > $v1 - $margin} {
            set beside [expr {$margin > 0 ? " or within $margin um beside it" : ""}]
            error "layout: vdd metal at {$piece} lies over vg at {$part}$beside"
        }
    }
}

# PORT LABELS OF THE SUPPLIES
kirnoise::label $vss m5 0 0.5 1.0 1.5 -port
kirnoise::label $vss m5 [expr {$width - 1.0}] 0.5 $width 1.5 -port
kirnoise::label $vdd m5 0 [expr {$vdd_y - 0.5}] 1.0 [expr {$vdd_y + 0.5}] -port

kirnoise::gds $top [file join [pwd] $build $top.gds]
puts "layout: wrote [file join $build $top.gds], [format %.2f $width] by [format %.2f $height] um,\
      Cs and Cf in [dict get [kirnoise::describe integrator_caps] rows] rows, $stacks supply via stacks"

} message]} {
    puts stderr "layout: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
