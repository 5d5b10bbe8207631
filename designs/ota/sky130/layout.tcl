# KIRNOISE_OTA LAYOUT ON SKY130
#
# Sizes come only from the schematic netlist, read by instance name. This
# script fixes nothing but the number of layout units of each device.

lappend auto_path [file join [pwd] lib]
package require kirnoise

set build build/ota/sky130
set top kirnoise_ota

if {[catch {

kirnoise::kit sky130
kirnoise::configure -output [file join [pwd] $build primitives]
set netlist [kirnoise::netlist read [file join $build $top.spice] $top]

# UNITS FROM THE NETLIST
#
# A device of W, nf and m split into a given number of units has units of
# W m / units with nf m / units fingers each.
proc unit_of {netlist name units} {
    set w [kirnoise::netlist param $netlist $name W]
    set l [kirnoise::netlist param $netlist $name L]
    set nf [kirnoise::netlist param $netlist $name nf]
    set m [kirnoise::netlist param $netlist $name m]
    set fingers [expr {$nf * $m}]
    if {$fingers % $units} {
        error "layout: $name has $fingers fingers, which do not split into $units units"
    }
    set perunit [expr {$fingers / $units}]
    return [dict create w [expr {$w * $m / double($units)}] l $l nf $perunit \
                finger [expr {$w / double($nf)}] units $units \
                nets [kirnoise::netlist nets $netlist $name] \
                model [kirnoise::netlist model $netlist $name]]
}

# Units of another device in a row whose unit is given.
proc units_like {netlist name reference} {
    set nf [kirnoise::netlist param $netlist $name nf]
    set m [kirnoise::netlist param $netlist $name m]
    set fingers [expr {$nf * $m}]
    set perunit [dict get $reference nf]
    if {$fingers % $perunit} {
        error "layout: $name has $fingers fingers, not a multiple of the $perunit of its row's unit"
    }
    set unit [unit_of $netlist $name [expr {$fingers / $perunit}]]
    foreach key {finger l model} {
        set a [dict get $unit $key]
        set b [dict get $reference $key]
        if {[string is double -strict $a] ? abs($a - $b) > 1e-9 : $a ne $b} {
            error "layout: $name differs from its row's unit in $key ($a against $b)"
        }
    }
    return $unit
}

proc role {unit} {
    return [kirnoise::role_of [dict get $unit model]]
}

# Terminals d g s b of a transistor
proc net {unit terminal} {
    return [lindex [dict get $unit nets] [lsearch -exact {d g s b} $terminal]]
}

proc count_of {netlist name} {
    return [expr {int([kirnoise::netlist param $netlist $name m])}]
}

set xm1 [unit_of $netlist XM1 2]
set xm2 [units_like $netlist XM2 $xm1]
set xm8 [unit_of $netlist XM8 1]
set xm5 [units_like $netlist XM5 $xm8]
set xm7 [units_like $netlist XM7 $xm8]
set xm3 [unit_of $netlist XM3 2]
set xm4 [units_like $netlist XM4 $xm3]
set xm6 [units_like $netlist XM6 $xm3]
set xm9 [unit_of $netlist XM9 1]

# NETS OF THE NULLING RESISTOR
#
# Rz is XR1 in series with XM9, from z on Cc's top plate to o1. XM9 runs in
# triode with its gate on vdd and its source on o1.
set cc [kirnoise::netlist nets $netlist XC1]
set rz [kirnoise::netlist nets $netlist XR1]
set zend [lindex $cc 0]
set midend [lindex [lsearch -all -inline -not -exact [lrange $rz 0 1] $zend] 0]
if {$zend ni [lrange $rz 0 1] || $midend eq {}} {
    error "layout: XR1 runs from [lindex $rz 0] to [lindex $rz 1], not from Cc's top plate $zend to another net"
}
foreach {terminal expected what} [list d $midend "XR1's end $midend" g [net $xm3 s] "vdd [net $xm3 s]" \
        s [net $xm4 d] "o1 [net $xm4 d]" b [net $xm8 b] "vss [net $xm8 b]"] {
    if {[net $xm9 $terminal] ne $expected} {
        error "layout: XM9's terminal $terminal is on [net $xm9 $terminal], not on $what"
    }
}

# PRIMITIVES

# Input pair
if {[net $xm1 s] ne [net $xm2 s]} {
    error "layout: XM1 and XM2 do not share a source"
}
kirnoise::pair ota_pair -device [role $xm1] -w [dict get $xm1 w] -l [dict get $xm1 l] \
    -nf [dict get $xm1 nf] -units [dict get $xm1 units] \
    -gates [list [net $xm1 g] [net $xm2 g]] -drains [list [net $xm1 d] [net $xm2 d]] \
    -source [net $xm1 s] -groups {XM1 XM2}
kirnoise::guardring ota_pair_ring -tap ptap -net [net $xm1 b] -cell ota_pair

# NMOS rows in one ptap ring: the tail mirror XM8 and XM5 above, the sink
# XM7 below, so that XM7's centre lies next to the diode XM8.
kirnoise::mirror ota_nmirror -device [role $xm8] -w [dict get $xm8 w] -l [dict get $xm8 l] \
    -nf [dict get $xm8 nf] -ratio [list [dict get $xm8 units] [dict get $xm5 units]] \
    -drains [list [net $xm8 d] [net $xm5 d]] -gate [net $xm8 g] -source [net $xm8 s] \
    -groups {XM8 XM5} -diode XM8
kirnoise::mirror ota_nsink -device [role $xm7] -w [dict get $xm7 w] -l [dict get $xm7 l] \
    -nf [dict get $xm7 nf] -ratio [list [dict get $xm7 units]] -drains [list [net $xm7 d]] \
    -gate [net $xm7 g] -source [net $xm7 s] -groups {XM7}
kirnoise::stack ota_nrows -cells {ota_nsink ota_nmirror} -gap 1.0
kirnoise::guardring ota_nrows_ring -tap ptap -net [net $xm8 b] -cell ota_nrows

# PMOS load with the diode XM3, and the second stage XM6, in one ntap ring
kirnoise::mirror ota_pload -device [role $xm3] -w [dict get $xm3 w] -l [dict get $xm3 l] \
    -nf [dict get $xm3 nf] -ratio [list [dict get $xm3 units] [dict get $xm4 units]] \
    -drains [list [net $xm3 d] [net $xm4 d]] -gate [net $xm3 g] -source [net $xm3 s] \
    -groups {XM3 XM4} -diode XM3
kirnoise::mirror ota_psecond -device [role $xm6] -w [dict get $xm6 w] -l [dict get $xm6 l] \
    -nf [dict get $xm6 nf] -ratio [list [dict get $xm6 units]] -drains [list [net $xm6 d]] \
    -gate [net $xm6 g] -source [net $xm6 s] -groups {XM6}
kirnoise::stack ota_prows -cells {ota_pload ota_psecond} -gap 1.0
kirnoise::guardring ota_prows_ring -tap ntap -net [net $xm3 b] -cell ota_prows

# Miller capacitor Cc, top plate on the first net of XC1, bar on top
set count [count_of $netlist XC1]
kirnoise::mimarray ota_cc -device [kirnoise::role_of [kirnoise::netlist model $netlist XC1]] \
    -w [kirnoise::netlist param $netlist XC1 W] -l [kirnoise::netlist param $netlist XC1 L] \
    -units $count -columns [expr {int(ceil(sqrt($count)))}] \
    -top [lindex $cc 0] -bottom [lindex $cc 1] -group XC1

# Level-shift capacitor Cb, bar below, so that a row short of units leaves
# its empty places at the bottom for the bias chain
set cb [kirnoise::netlist nets $netlist XC2]
set count [count_of $netlist XC2]
kirnoise::mimarray ota_cb -device [kirnoise::role_of [kirnoise::netlist model $netlist XC2]] \
    -w [kirnoise::netlist param $netlist XC2 W] -l [kirnoise::netlist param $netlist XC2 L] \
    -units $count -columns [expr {int(ceil(sqrt($count)))}] \
    -top [lindex $cb 0] -bottom [lindex $cb 1] -group XC2 -bar bottom

# Nulling resistor XR1, rz_mid end on top
kirnoise::resistor ota_rz -device [kirnoise::role_of [kirnoise::netlist model $netlist XR1]] \
    -l [kirnoise::netlist param $netlist XR1 L] -ends [list $midend $zend] \
    -body [lindex $rz 2] -group XR1

# XM9 in its own ptap ring. Its dummies have every terminal on vss, as its
# body is, so that LVS drops them as shorted devices.
kirnoise::mirror ota_nulling -device [role $xm9] -w [dict get $xm9 w] -l [dict get $xm9 l] \
    -nf [dict get $xm9 nf] -ratio [list [dict get $xm9 units]] -drains [list [net $xm9 d]] \
    -gate [net $xm9 g] -source [net $xm9 s] -groups {XM9}
kirnoise::guardring ota_nulling_ring -tap ptap -net [net $xm9 b] -cell ota_nulling

# Bias chain Rb from XM8's gate to XM7's gate, followed net by net through
# XR2 to XR5 and drawn from the sink's end, so that the diode's end is on
# the right beside the NMOS ring
set chain [list [net $xm8 g]]
set lengths {}
set groups {}
set remaining {XR2 XR3 XR4 XR5}
while {[llength $remaining]} {
    set found {}
    foreach name $remaining {
        lassign [kirnoise::netlist nets $netlist $name] a b
        if {$a eq [lindex $chain end] || $b eq [lindex $chain end]} {
            set found $name
            lappend chain [expr {$a eq [lindex $chain end] ? $b : $a}]
            break
        }
    }
    if {$found eq {}} {
        error "layout: no resistor of {$remaining} continues the chain at [lindex $chain end]"
    }
    lappend lengths [kirnoise::netlist param $netlist $found L]
    lappend groups $found
    set remaining [lsearch -all -inline -not -exact $remaining $found]
}
if {[lindex $chain end] ne [net $xm7 g]} {
    error "layout: the chain {$chain} does not end at XM7's gate [net $xm7 g]"
}
set rbrole [kirnoise::role_of [kirnoise::netlist model $netlist XR2]]
foreach name $groups {
    if {[kirnoise::role_of [kirnoise::netlist model $netlist $name]] ne $rbrole} {
        error "layout: $name is not a $rbrole like XR2"
    }
}
kirnoise::resistorchain ota_rb -device $rbrole -l [lreverse $lengths] -nets [lreverse $chain] \
    -groups [lreverse $groups] -body [lindex [kirnoise::netlist nets $netlist XR2] 2]

# TOP CELL
#
#   vdd rail over the PMOS ring, slotted for vg --------------------
#   Cb   | PMOS rows (ntap ring)   XM9 (ptap ring)   Rz | Cc
#        | input pair (ptap ring)                       |
#    Rb  | NMOS rows (ptap ring)                        |
#   vss rail over the NMOS ring ------------------------------------
#
# Supply rails and the plates over the rows are on the top metal, clear of
# the capacitor arrays.

set leftchannel 2.0
set chaingap 1.0
set rightchannel 3.0
set strap 0.5
set half [expr {$strap / 2.0}]
set rail 3.0
set railgap 0.5
set keepout 0.8
set bandmargin 0.75

# Distance from a ring's outer edge to the centre line of its band on one
# side, bottom or top, in microns.
proc band_inset {ring side} {
    lassign [kirnoise::box $ring] x1 y1 x2 y2
    foreach port [dict get [kirnoise::describe $ring] ringports] {
        if {[lindex $port 6] eq $side} {
            set centre [middle [kirnoise::um [lindex $port 3]] [kirnoise::um [lindex $port 5]]]
            return [expr {$side eq "bottom" ? $centre - $y1 : $y2 - $centre}]
        }
    }
    error "layout: ring $ring has no $side band"
}

# Port rectangles of a primitive in its own coordinates, in microns.
proc own_ports {cell net metal} {
    set result {}
    foreach port [kirnoise::ports $cell $net] {
        if {[lindex $port 1] eq $metal} {
            lappend result [lmap v [lrange $port 2 5] {kirnoise::um $v}]
        }
    }
    return $result
}

proc track {instance net metal cell} {
    return [lindex [kirnoise::port_rects $instance $net $metal * $cell] 0]
}

proc lowest {instance net metal cell} {
    return [lindex [lsort -real -index 1 [kirnoise::port_rects $instance $net $metal * $cell]] 0]
}

proc middle {a b} {
    return [expr {($a + $b) / 2.0}]
}

# Vertical third-metal strap at x through the given tracks, with a via on each.
proc drop {x tracks} {
    set ys {}
    foreach rect $tracks {
        set y [kirnoise::centre_y $rect]
        kirnoise::via m2 m3 $x $y h
        lappend ys $y
    }
    kirnoise::strap m3 [expr {$x - $::half}] [tcl::mathfunc::min {*}$ys] \
        [expr {$x + $::half}] [tcl::mathfunc::max {*}$ys]
}

# Third-metal wire through the points, one straight piece between each two.
proc wire {points} {
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq {}} {
            break
        }
        kirnoise::strap m3 [expr {min($x1, $x2) - $::half}] [expr {min($y1, $y2) - $::half}] \
            [expr {max($x1, $x2) + $::half}] [expr {max($y1, $y2) + $::half}]
    }
}

# Where the pad of an input's gate track lies
proc pad_x {rect} {
    return [kirnoise::snap [expr {[lindex $rect 0] + 0.6}]]
}

# A piece of a wire drawn again in the top cell, 0.6 um long at x, with the
# port's label on it.
proc pad {net metal rect x} {
    lassign $rect x1 y1 x2 y2
    kirnoise::strap $metal [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    set y [kirnoise::snap [middle $y1 $y2]]
    kirnoise::label $net $metal [expr {$x - 0.1}] [expr {$y - 0.05}] [expr {$x + 0.1}] [expr {$y + 0.05}] -port
}

# Via stacks from a row's rail track up to the supply plate, one on every
# source column that keeps clear of the given x positions and of the vg
# slot, when one is given. Pads of stacks
# too close for their spacing are joined. The third-metal pads are 0.33 um
# wide and grow to 0.75 um across the track for their minimum area.
proc supply_stacks {instance rail cell reserved {slot {}}} {
    set track [lindex [kirnoise::port_rects $instance $rail m2 left $cell] 0]
    set y [kirnoise::centre_y $track]
    set xs {}
    foreach column [kirnoise::port_rects $instance $rail m1 {} $cell] {
        set x [kirnoise::snap [middle [lindex $column 0] [lindex $column 2]]]
        if {[kirnoise::clear_of $x $reserved $::keepout] && [kirnoise::clear_of $x $slot $::slotstack]} {
            lappend xs $x
        }
    }
    set xs [lsort -real -unique $xs]
    foreach x $xs {
        kirnoise::via m2 m5 $x $y h
    }
    foreach {metal padwidth padheight} {m3 0.33 0.75 m4 1.18 1.18} {
        set spacing [kirnoise::rule metals $metal spacing]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a - $padwidth < $spacing + 1e-9} {
                kirnoise::strap $metal $a [expr {$y - $padheight / 2.0}] $b [expr {$y + $padheight / 2.0}]
            }
        }
    }
    return $xs
}

magic::cellname create $top
magic::load $top

lassign [kirnoise::box ota_prows_ring] px1 py1 px2 py2
lassign [kirnoise::box ota_pair_ring] ax1 ay1 ax2 ay2
lassign [kirnoise::box ota_nrows_ring] nx1 ny1 nx2 ny2
lassign [kirnoise::box ota_cc] cx1 cy1 cx2 cy2
lassign [kirnoise::box ota_cb] bx1 by1 bx2 by2
lassign [kirnoise::box ota_rb] hx1 hy1 hx2 hy2

# PLACEMENT

# The rails cover the outer ring bands, with room for the top-metal pads of
# the via stacks on them, and the capacitors lie between the rails, so the
# gaps between the rings grow until the arrays fit.
set bottomextra [kirnoise::snap [expr {max(0.0, $bandmargin - [band_inset ota_nrows_ring bottom])}]]
set topextra [kirnoise::snap [expr {max(0.0, $bandmargin - [band_inset ota_prows_ring top])}]]
set ringsum [expr {($ny2 - $ny1) + ($ay2 - $ay1) + ($py2 - $py1) + $bottomextra + $topextra}]
set capheight [expr {max($cy2 - $cy1, $by2 - $by1)}]
set gap [kirnoise::snap [expr {max(1.5, ($capheight + 2 * ($rail + $railgap) - $ringsum) / 2.0 + 0.005)}]]

# Rb lies in the empty places of Cb's short bottom row, or in a wider
# channel beside Cb when its rows are full.
set cbcolumns [expr {int(ceil(sqrt([count_of $netlist XC2])))}]
set inslot [expr {[count_of $netlist XC2] % $cbcolumns != 0}]
if {!$inslot} {
    set leftchannel [expr {$leftchannel + $chaingap + ($hx2 - $hx1)}]
}

set columnwidth [expr {max($px2 - $px1, $ax2 - $ax1, $nx2 - $nx1)}]
set cbx [kirnoise::snap [expr {-$bx1}]]
set column0 [kirnoise::snap [expr {$bx2 - $bx1 + $leftchannel}]]
set columnx [kirnoise::snap [expr {$column0 + $columnwidth / 2.0}]]
set column1 [expr {$column0 + $columnwidth}]
set ccx [kirnoise::snap [expr {$column1 + $rightchannel - $cx1}]]
set width [expr {$ccx + $cx2}]

set mirrorx [kirnoise::snap [expr {$columnx - [middle $nx1 $nx2]}]]
set mirrory [kirnoise::snap [expr {$bottomextra - $ny1}]]
set pairx [kirnoise::snap [expr {$columnx - [middle $ax1 $ax2]}]]
set pairy [kirnoise::snap [expr {$mirrory + $ny2 + $gap - $ay1}]]
set rowsx [kirnoise::snap [expr {$columnx - [middle $px1 $px2]}]]
set rowsy [kirnoise::snap [expr {$pairy + $ay2 + $gap - $py1}]]
set height [expr {$rowsy + $py2 + $topextra}]
set ccy [kirnoise::snap [expr {($height - ($cy2 - $cy1)) / 2.0 - $cy1}]]
set cby [kirnoise::snap [expr {($height - ($by2 - $by1)) / 2.0 - $by1}]]

kirnoise::place ota_nrows_ring $mirrorx $mirrory nrows
kirnoise::place ota_pair_ring $pairx $pairy pair
kirnoise::place ota_prows_ring $rowsx $rowsy prows
kirnoise::place ota_cc $ccx $ccy cc
kirnoise::place ota_cb $cbx $cby cb

# ROUTING

# d1 and o1 leave the pair over its outer boundaries between an XM1 and an
# XM2 unit, so that each crosses both gates alike, and jog in the gap above
# the pair to the load: d1 onto the load's diode strap, o1 at its mirror
# image about the column.
set diode [track prows [net $xm3 d] m3 ota_pload]
set d1x [kirnoise::snap [middle [lindex $diode 0] [lindex $diode 2]]]
set o1x [kirnoise::snap [expr {2 * $columnx - $d1x}]]
set previous {}
set boundaries {}
foreach unit [dict get [kirnoise::describe ota_pair] units] {
    if {[dict get $unit group] eq "dummy"} {
        continue
    }
    if {$previous ne {} && [dict get $previous group] ne [dict get $unit group]} {
        lappend boundaries [kirnoise::snap [expr {$pairx + [middle [dict get $previous x] [dict get $unit x]]}]]
    }
    set previous $unit
}
set jogy [kirnoise::snap [middle [lindex [kirnoise::ring_side pair top] 3] [lindex [kirnoise::ring_side prows bottom] 1]]]
foreach {from to low high} [list [lindex $boundaries end] $d1x \
        [track pair [net $xm1 d] m2 ota_pair] [list [track prows [net $xm3 d] m2 ota_pload]] \
        [lindex $boundaries 0] $o1x \
        [track pair [net $xm2 d] m2 ota_pair] [list [track prows [net $xm4 d] m2 ota_pload] \
                                                   [track prows [net $xm6 g] m2 ota_psecond]]] {
    set lowy [kirnoise::centre_y $low]
    kirnoise::via m2 m3 $from $lowy h
    kirnoise::strap m3 [expr {$from - $half}] $lowy [expr {$from + $half}] $jogy
    kirnoise::strap m3 [expr {min($from, $to) - $half}] [expr {$jogy - $half}] \
        [expr {max($from, $to) + $half}] [expr {$jogy + $half}]
    set ys [list $jogy]
    foreach rect $high {
        set y [kirnoise::centre_y $rect]
        kirnoise::via m2 m3 $to $y h
        lappend ys $y
    }
    kirnoise::strap m3 [expr {$to - $half}] $jogy [expr {$to + $half}] [tcl::mathfunc::max {*}$ys]
}

# Tail from the pair's lowest source track to the mirror's XM5 drains, at
# the two boundaries where d1 and o1 leave. A single strap at the row centre
# would lie between two XM2 units and couple to inp alone. Second metal
# leaves the pair, third metal crosses the mirror's tracks.
set tail [lowest pair [net $xm1 s] m2 ota_pair]
set taily [kirnoise::centre_y $tail]
set bary [kirnoise::snap [middle [lindex [kirnoise::ring_side pair bottom] 1] [lindex [kirnoise::ring_side nrows top] 3]]]
set taildrains [track nrows [net $xm5 d] m2 ota_nmirror]
foreach x [list [lindex $boundaries 0] [lindex $boundaries end]] {
    kirnoise::strap m2 [expr {$x - $half}] [expr {$bary - $half}] [expr {$x + $half}] $taily
    drop $x [list [list $x $bary $x $bary] $taildrains]
}

# Output. The sink's drains leave the NMOS ring on the right to a strap in
# the channel beside Cc, which climbs to the gap above the pair and enters
# the PMOS ring past the end of the d1 jog. The second stage's drain track
# is drawn on to meet it.
set outx [kirnoise::snap [expr {$column1 + 1.0}]]
set sink [track nrows [net $xm7 d] m2 ota_nsink]
set sinky [kirnoise::centre_y $sink]
set sinkexit [kirnoise::snap [expr {[lindex $sink 2] - 0.3}]]
kirnoise::via m2 m3 $sinkexit $sinky h
set second [track prows [net $xm6 d] m2 ota_psecond]
set secondy [kirnoise::centre_y $second]
set outdrop [kirnoise::snap [expr {[lindex $boundaries end] + 1.0}]]
if {$outdrop + 0.3 > [lindex $second 2]} {
    kirnoise::strap m2 [lindex $second 2] [lindex $second 1] [expr {$outdrop + 0.3}] [lindex $second 3]
}
kirnoise::via m2 m3 $outdrop $secondy h
set plate [lowest cc [lindex $cc 1] [dict get [kirnoise::device mim] bottom] ota_cc]
set platey [kirnoise::snap [expr {[lindex $plate 1] + 1.0}]]
wire [list $sinkexit $sinky $outx $sinky $outx $jogy $outdrop $jogy $outdrop $secondy]
wire [list $outx $sinky $outx $platey]
kirnoise::strap m3 $outx [expr {$platey - $half}] [lindex $plate 0] [expr {$platey + $half}]

# o1 to Cb's bottom plate: the pair's o1 track drawn on to the left channel
# on second metal, then third metal into the nearest sheet of the plate at
# least 1 um inside it. The last piece is 0.8 um wide and covers the via's
# pad, whose ends would otherwise leave notches beside the wide sheet.
set pairo1 [track pair [net $xm2 d] m2 ota_pair]
set pairo1y [kirnoise::centre_y $pairo1]
set cbplates [kirnoise::port_rects cb [lindex $cb 1] [dict get [kirnoise::device mim] bottom] * ota_cb]
set cbedge [expr {$cbx + $bx2}]
set sheet {}
set distance {}
foreach rect $cbplates {
    if {abs([lindex $rect 2] - $cbedge) > 1e-6} {
        continue
    }
    set d [expr {max([lindex $rect 1] + 1.0 - $pairo1y, $pairo1y - [lindex $rect 3] + 1.0, 0.0)}]
    if {$distance eq {} || $d < $distance} {
        set sheet $rect
        set distance $d
    }
}
set entryy [expr {min(max($pairo1y, [lindex $sheet 1] + 1.0), [lindex $sheet 3] - 1.0)}]
set entryy [kirnoise::snap $entryy]
set entryx [kirnoise::snap [expr {$cbedge + 1.0}]]
kirnoise::strap m2 $entryx [lindex $pairo1 1] [lindex $pairo1 0] [lindex $pairo1 3]
kirnoise::via m2 m3 $entryx $pairo1y h
wire [list $entryx $pairo1y $entryx $entryy]
kirnoise::strap m3 [expr {$cbedge - 0.3}] [expr {$entryy - 0.4}] [expr {$entryx + $half}] [expr {$entryy + 0.4}]

# XM9 and Rz beside the PMOS ring. XM9's ring has its top band level with
# the PMOS ring's, under the vdd rail, so that its gate track reaches the
# rail through one stack. The loads' o1 track runs straight on third metal
# to XM9's first source column. XM9's drain track runs on second metal to
# Rz's rz_mid end, level with it, and Rz's z end joins Cc's bar on fourth
# metal.
lassign [kirnoise::box ota_nulling_ring] gx1 gy1 gx2 gy2
set prowstop [kirnoise::ring_side prows top]
set nullingx [kirnoise::snap [expr {$rowsx + $px2 + 1.0 - $gx1}]]
set nullingy [kirnoise::snap [expr {[kirnoise::centre_y $prowstop] + [band_inset ota_nulling_ring top] - $gy2}]]
set rzx [kirnoise::snap [expr {$ccx + $cx1 - 1.8}]]
lassign [kirnoise::box ota_rz] zx1 zy1 zx2 zy2
if {$nullingx + $gx2 + 1.0 > $rzx + $zx1} {
    error "layout: XM9's ring reaches [expr {$nullingx + $gx2}], within 1 um of Rz at [expr {$rzx + $zx1}]"
}
if {$nullingy + $gy1 < [lindex [kirnoise::ring_side pair top] 3] + 1.0} {
    error "layout: XM9's ring comes within 1 um of the pair's ring"
}
kirnoise::place ota_nulling_ring $nullingx $nullingy nulling

set loado1 [track prows [net $xm4 d] m2 ota_pload]
set loado1y [kirnoise::centre_y $loado1]
set loadexit [kirnoise::snap [expr {[lindex $loado1 2] - 0.3}]]
set sourcecolumn [lindex [lsort -real -index 0 [kirnoise::port_rects nulling [net $xm9 s] m1 {} ota_nulling]] 0]
set sourcex [kirnoise::centre_x $sourcecolumn]
if {$loado1y < [lindex $sourcecolumn 1] + 0.5 || $loado1y > [lindex $sourcecolumn 3] - 0.5} {
    error "layout: the loads' o1 track at $loado1y misses XM9's source column {$sourcecolumn}"
}
kirnoise::via m2 m3 $loadexit $loado1y h
kirnoise::via m1 m3 $sourcex $loado1y v
wire [list $loadexit $loado1y $sourcex $loado1y]

set drain [track nulling $midend m2 ota_nulling]
set drainy [kirnoise::centre_y $drain]
set rzy [kirnoise::snap [expr {$drainy - [kirnoise::centre_y [lindex [own_ports ota_rz $midend m1] 0]]}]]
kirnoise::place ota_rz $rzx $rzy rz
kirnoise::via m1 m2 $rzx $drainy h
kirnoise::strap m2 [lindex $drain 2] [lindex $drain 1] $rzx [lindex $drain 3]
set ztermy [kirnoise::centre_y [track rz $zend m1 ota_rz]]
kirnoise::via m1 m4 $rzx $ztermy
set bar [track cc $zend m4 ota_cc]
set bary4 [kirnoise::centre_y $bar]
kirnoise::strap m4 [expr {$rzx - $half}] [expr {min($ztermy, $bary4)}] [expr {$rzx + $half}] [expr {max($ztermy, $bary4)}]
kirnoise::strap m4 [expr {$rzx - $half}] [lindex $bar 1] [lindex $bar 0] [lindex $bar 3]

# XM9's gate up to the vdd rail, which must hold the stack's top-metal
# pad of 2.82 um
set gatetrack [track nulling [net $xm9 g] m2 ota_nulling]
set gatey [kirnoise::centre_y $gatetrack]
if {$gatey - 1.41 < $height - $rail || $gatey + 1.41 > $height} {
    error "layout: XM9's gate track at $gatey is not under the vdd rail"
}
kirnoise::via m2 m5 [kirnoise::centre_x $gatetrack] $gatey h

# Rb with its ibias end level with XM8's gate track and joined to it on
# second metal. Its sink_gate end drops to Cb's bar on fourth metal and
# reaches XM7's gate track on third metal.
set gatetracks [lsort -real -index 1 [kirnoise::port_rects nrows [net $xm8 g] m2 * ota_nmirror]]
set biasgate [lindex $gatetracks end]
set biasy [kirnoise::centre_y $biasgate]
if {$inslot} {
    set rbx [kirnoise::snap [expr {$cbedge - $hx2}]]
} else {
    set rbx [kirnoise::snap [expr {$cbedge + $chaingap - $hx1}]]
}
set rby [kirnoise::snap [expr {$biasy - [kirnoise::centre_y [lindex [own_ports ota_rb [net $xm8 g] m1] 0]]}]]
set cbbar [track cb [lindex $cb 0] m4 ota_cb]
set chainbox [list [expr {$rbx + $hx1}] [expr {$rby + $hy1}] [expr {$rbx + $hx2}] [expr {$rby + $hy2}]]
foreach rect [concat $cbplates [list $cbbar]] {
    lassign $rect a1 b1 a2 b2
    lassign $chainbox c1 d1 c2 d2
    if {$a1 < $c2 + 0.5 && $c1 < $a2 + 0.5 && $b1 < $d2 + 0.5 && $d1 < $b2 + 0.5} {
        error "layout: the bias chain {$chainbox} does not fit beside Cb's plates and bar"
    }
}
kirnoise::place ota_rb $rbx $rby rb
set biasend [track rb [net $xm8 g] m1 ota_rb]
set biasendx [kirnoise::snap [middle [lindex $biasend 0] [lindex $biasend 2]]]
kirnoise::via m1 m2 $biasendx $biasy h
kirnoise::strap m2 $biasendx [lindex $biasgate 1] [lindex $biasgate 0] [lindex $biasgate 3]

set sinkend [track rb [net $xm7 g] m1 ota_rb]
set sinkendx [kirnoise::snap [middle [lindex $sinkend 0] [lindex $sinkend 2]]]
set sinkendy [kirnoise::centre_y $sinkend]
kirnoise::via m1 m4 $sinkendx $sinkendy
kirnoise::strap m4 [expr {$sinkendx - $half}] [lindex $cbbar 1] [expr {$sinkendx + $half}] $sinkendy
if {$sinkendx > [lindex $cbbar 2]} {
    kirnoise::strap m4 [lindex $cbbar 2] [lindex $cbbar 1] [expr {$sinkendx + $half}] [lindex $cbbar 3]
}
set sinkgate [track nrows [net $xm7 g] m2 ota_nsink]
set sinkgatey [kirnoise::centre_y $sinkgate]
set sinkentry [kirnoise::snap [expr {[lindex $sinkgate 0] + 0.3}]]
kirnoise::via m2 m3 $sinkentry $sinkgatey h
wire [list $sinkendx $sinkendy $sinkendx $sinkgatey $sinkentry $sinkgatey]

# Substrate rings joined on first metal at both ends, and the wide ones
# in the middle too
foreach {lowerring upperring} {nrows pair pair nulling} {
    set upper [kirnoise::ring_side $upperring bottom]
    set lower [kirnoise::ring_side $lowerring top]
    set left [expr {max([lindex $upper 0], [lindex $lower 0]) + 1.0}]
    set right [expr {min([lindex $upper 2], [lindex $lower 2]) - 1.0}]
    if {$right - $left < 2.0} {
        error "layout: the rings $lowerring and $upperring overlap by too little to be joined"
    }
    set xs [list $left $right]
    if {$right - $left > 12.0} {
        lappend xs [middle $left $right]
    }
    foreach x $xs {
        set x [kirnoise::snap $x]
        kirnoise::strap m1 [expr {$x - 0.5}] [lindex $lower 1] [expr {$x + 0.5}] [lindex $upper 3]
    }
}

# SUPPLY
#
# Each supply is a rail on the top metal along the cell's edge, over the
# outer band of its ring, and a plate over its rows down to the lower of
# their rail tracks. Every source column reaches the plate through a via
# stack on its rail track, so that XM8, XM5 and XM7 share one source
# potential. The rings reach the rails at many points. A plate reaches
# 1.6 um past its outer rail track, because the top-metal pad of a via
# stack grows to 2.82 um along the column for its minimum area.
set platemargin 1.6

# SLOT FOR THE VIRTUAL GROUND
#
# The integrator takes vg straight up on fourth metal 1.0 um east of our
# inn pad, and slotx repeats its expression. The top metal of vdd keeps
# 1.5 um clear of that line over the rail and the PMOS plate, because vg
# under the vdd rail took 2.3 fF from vg to vdd (R40). The top-metal pad
# of a source stack reaches 0.71 um from its centre across the column, and
# that of a ring tie 1.41 um along the band.
set slotx [kirnoise::snap [expr {[pad_x [track pair [net $xm1 g] m2 ota_pair]] + 1.0}]]
set slot [list [expr {$slotx - 1.5}] [expr {$slotx + 1.5}]]
set slotstack [expr {1.5 + 0.71}]
set slottie [expr {1.5 + 1.41}]

# Top metal of vdd, less the slot
proc vdd_metal {x1 y1 x2 y2} {
    lassign $::slot west east
    foreach {a b} [list $x1 [expr {min($x2, $west)}] [expr {max($x1, $east)}] $x2] {
        if {$b - $a < 1e-9} {
            continue
        }
        if {$b - $a < [kirnoise::rule metals m5 width] - 1e-9} {
            error "layout: the vg slot leaves a piece of vdd from $a to $b, narrower than the top metal's width"
        }
        kirnoise::strap m5 $a $y1 $b $y2
    }
}

set mirrorrail [lindex [kirnoise::port_rects nrows [net $xm8 s] m2 left ota_nmirror] 0]
set bottomband [kirnoise::ring_side nrows bottom]
kirnoise::strap m5 0 0 $width $rail
kirnoise::strap m5 [lindex $bottomband 0] 0 [lindex $bottomband 2] [kirnoise::snap [expr {[kirnoise::centre_y $mirrorrail] + $platemargin}]]

set loadrail [lindex [kirnoise::port_rects prows [net $xm3 s] m2 left ota_pload] 0]
set topband [kirnoise::ring_side prows top]
vdd_metal 0 [expr {$height - $rail}] $width $height
vdd_metal [lindex $topband 0] [kirnoise::snap [expr {[kirnoise::centre_y $loadrail] - $platemargin}]] [lindex $topband 2] $height

set stacks 0
set vddstacks {}
foreach {instance cell supply reserved} [list \
        nrows ota_nsink [net $xm7 s] [list $sinkexit $sinkentry] \
        nrows ota_nmirror [net $xm8 s] [concat $boundaries \
            [lmap rect [kirnoise::port_rects nrows [net $xm8 d] m3 * ota_nmirror] {middle [lindex $rect 0] [lindex $rect 2]}]] \
        prows ota_pload [net $xm3 s] [list $d1x $o1x $outdrop $loadexit] \
        prows ota_psecond [net $xm6 s] [list $o1x $outdrop]] {
    set xs [supply_stacks $instance $supply $cell $reserved [expr {$instance eq "prows" ? $slotx : {}}]]
    incr stacks [llength $xs]
    if {$instance eq "prows"} {
        lappend vddstacks {*}$xs
    }
}

# Ring ties about every 6 um along the band under each rail, clear of the
# third-metal wires that end near the band
set keepclear(nrows) [concat $boundaries [list $sinkexit $sinkentry]]
set keepclear(prows) [list $d1x $o1x $outdrop $loadexit]
foreach instance {nrows prows} side {bottom top} {
    lassign [kirnoise::ring_side $instance $side] x1 y1 x2 y2
    set y [kirnoise::centre_y [list $x1 $y1 $x2 $y2]]
    set count [expr {int(($x2 - $x1 - 2.0) / 6.0)}]
    for {set k 0} {$k <= $count} {incr k} {
        set x [kirnoise::snap [expr {$x1 + 1.0 + $k * ($x2 - $x1 - 2.0) / $count}]]
        if {$instance eq "prows" && ![kirnoise::clear_of $x [list $slotx] $slottie]} {
            continue
        }
        if {[kirnoise::clear_of $x $keepclear($instance) 1.2]} {
            kirnoise::via m1 m5 $x $y h
            incr stacks
            if {$instance eq "prows"} {
                lappend vddstacks $x
            }
        }
    }
}

# When the slot lies west of the PMOS ring, the rail west of it covers no
# PMOS source. A first-metal strap 1 um wide then joins that part to the
# ring's top band under the slot, with two ties 3 um apart. The ties stay
# within 6 um of the slot, because the integrator takes vcm up on third
# metal 7.3 um west of the inp pad.
if {[lindex $slot 1] < [lindex $topband 0]} {
    set bridgey [kirnoise::snap [expr {[lindex $topband 3] - 0.5}]]
    set ties [list [kirnoise::snap [expr {$slotx - $slottie - 0.1}]]]
    lappend ties [expr {[lindex $ties 0] - 3.0}]
    kirnoise::strap m1 [expr {[lindex $ties end] - 0.5}] [expr {$bridgey - 0.5}] \
        [lindex [kirnoise::ring_side prows left] 2] [expr {$bridgey + 0.5}]
    foreach x $ties {
        kirnoise::via m1 m5 $x $bridgey h
        incr stacks
        lappend vddstacks $x
    }
}

# Each side of the slot keeps its own ties to the PMOS ring
set west [llength [lmap x $vddstacks {if {$x < $slotx} {set x} else continue}]]
set east [expr {[llength $vddstacks] - $west}]
if {$west < 2 || $east < 2} {
    error "layout: vdd has $west stacks west of the vg slot and $east east of it, fewer than 2 on a side"
}

# PORT LABELS IN THE TOP CELL
foreach net [list [net $xm8 s] [net $xm3 s]] y [list [expr {$rail / 2.0}] [expr {$height - $rail / 2.0}]] {
    foreach x [list 1.0 [expr {$width - 1.0}]] {
        kirnoise::label $net m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}] -port
    }
}
pad [net $xm8 g] m2 [list $biasendx [lindex $biasgate 1] [lindex $biasgate 0] [lindex $biasgate 3]] \
    [kirnoise::snap [middle $cbedge [lindex $biasgate 0]]]
foreach {instance net cell} [list pair [net $xm1 g] ota_pair pair [net $xm2 g] ota_pair] {
    set rect [track $instance $net m2 $cell]
    pad $net m2 $rect [pad_x $rect]
}
pad [net $xm6 d] m3 [list [expr {$outx - $half}] $sinky [expr {$outx + $half}] $jogy] $outx

kirnoise::gds $top [file join [pwd] $build $top.gds]
puts "layout: wrote [file join $build $top.gds], [format %.2f $width] by [format %.2f $height] um,\
      $stacks supply via stacks to source columns and ring bands, $west of them west of the vg slot at $slotx um"

# CAPACITOR ARRAYS ALONE
# Each MIM array is flattened and extracted without the rest of the cell, so
# that doc/ota.md can tell the coupling inside the kit's units from our wiring.
# This runs after the GDS is written, since Magic drops the RPM implant from
# the resistors when a cell's GDS is written twice in one session.
set alone [file join [pwd] $build alone]
set lines {}
foreach cell {ota_cc ota_cb} {
    dict for {pair femtofarads} [kirnoise::coupling $cell -folder $alone] {
        lappend lines [format "%s %s %s %.2f fF" $cell {*}$pair $femtofarads]
    }
}
kirnoise::write_text [file join $alone coupling.txt] [join $lines \n]
puts "layout: wrote [file join $build alone coupling.txt]"

} message]} {
    puts stderr "layout: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
