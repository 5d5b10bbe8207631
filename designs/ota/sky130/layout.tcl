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

set xm1 [unit_of $netlist XM1 2]
set xm2 [units_like $netlist XM2 $xm1]
set xm8 [unit_of $netlist XM8 1]
set xm5 [units_like $netlist XM5 $xm8]
set xm7 [units_like $netlist XM7 $xm8]
set xm3 [unit_of $netlist XM3 2]
set xm4 [units_like $netlist XM4 $xm3]
set xm6 [units_like $netlist XM6 $xm3]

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

# NMOS mirror, diode XM8 in the middle
set groups {XM8 XM5 XM7}
set ratio {}
set drains {}
foreach unit [list $xm8 $xm5 $xm7] {
    lappend ratio [dict get $unit units]
    lappend drains [net $unit d]
}
kirnoise::mirror ota_nmirror -device [role $xm8] -w [dict get $xm8 w] -l [dict get $xm8 l] \
    -nf [dict get $xm8 nf] -ratio $ratio -drains $drains -gate [net $xm8 g] \
    -source [net $xm8 s] -groups $groups -diode XM8
kirnoise::guardring ota_nmirror_ring -tap ptap -net [net $xm8 b] -cell ota_nmirror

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

# Miller capacitor, top plate on the first net of XC1
set cc [kirnoise::netlist nets $netlist XC1]
set count [expr {int([kirnoise::netlist param $netlist XC1 m])}]
kirnoise::mimarray ota_cc -device [kirnoise::role_of [kirnoise::netlist model $netlist XC1]] \
    -w [kirnoise::netlist param $netlist XC1 W] -l [kirnoise::netlist param $netlist XC1 L] \
    -units $count -columns [expr {int(ceil(sqrt($count)))}] \
    -top [lindex $cc 0] -bottom [lindex $cc 1] -group XC1

# Zero-cancelling resistor, its z end at the top near the capacitor's top bar
set rz [kirnoise::netlist nets $netlist XR1]
set zend [lindex $rz 0]
set oend [lindex $rz 1]
kirnoise::resistor ota_rz -device [kirnoise::role_of [kirnoise::netlist model $netlist XR1]] \
    -l [kirnoise::netlist param $netlist XR1 L] -ends [list $zend $oend] \
    -body [lindex $rz 2] -group XR1

# TOP CELL
#
#   PMOS rows (ntap ring)  Rz above  |
#   input pair (ptap ring)           | Cc
#   ---------- NMOS mirror (ptap ring), full width ----------

set gap 1.5
set channel 3.0
set strap 0.5

proc box_of {cell} {
    set result {}
    foreach v [dict get [kirnoise::describe $cell] bbox] {
        lappend result [kirnoise::um $v]
    }
    return $result
}

# The ports of a net on one metal, drawn by a given primitive inside a placed
# instance, each as x1 y1 x2 y2.
proc ports_of {instance net metal cell} {
    set result {}
    foreach port [kirnoise::port $instance $net] {
        if {[lindex $port 1] eq $metal && [lindex $port 7] eq $cell} {
            lappend result [lrange $port 2 5]
        }
    }
    if {$result eq {}} {
        error "layout: $instance has no $net on $metal from $cell"
    }
    return $result
}

proc track {instance net metal cell} {
    return [lindex [ports_of $instance $net $metal $cell] 0]
}

proc lowest {instance net metal cell} {
    return [lindex [lsort -real -index 1 [ports_of $instance $net $metal $cell]] 0]
}

proc middle {a b} {
    return [expr {($a + $b) / 2.0}]
}

proc grid {value} {
    set step [kirnoise::rule grid]
    return [expr {round($value / $step) * $step}]
}

# Vertical third-metal strap at x through the given tracks, with a via on each.
proc drop {x tracks} {
    set ys {}
    foreach rect $tracks {
        set y [grid [middle [lindex $rect 1] [lindex $rect 3]]]
        kirnoise::via m2 m3 $x $y h
        lappend ys $y
    }
    set half [expr {$::strap / 2.0}]
    kirnoise::strap m3 [expr {$x - $half}] [tcl::mathfunc::min {*}$ys] \
        [expr {$x + $half}] [tcl::mathfunc::max {*}$ys]
}

# A piece of a wire drawn again in the top cell, 0.6 um long at x, with the
# port's label on it.
proc pad {net metal rect x} {
    lassign $rect x1 y1 x2 y2
    kirnoise::strap $metal [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    set y [grid [middle $y1 $y2]]
    kirnoise::label $net $metal [expr {$x - 0.1}] [expr {$y - 0.05}] [expr {$x + 0.1}] [expr {$y + 0.05}] -port
}

magic::cellname create $top
magic::load $top

lassign [box_of ota_prows_ring] px1 py1 px2 py2
lassign [box_of ota_pair_ring] ax1 ay1 ax2 ay2
lassign [box_of ota_nmirror_ring] nx1 ny1 nx2 ny2
lassign [box_of ota_cc] cx1 cy1 cx2 cy2
lassign [box_of ota_rz] rx1 ry1 rx2 ry2

# Left column centred on x = columnx, the capacitor to its right
set columnwidth [expr {max($px2 - $px1, $ax2 - $ax1)}]
set columnx [grid [expr {$columnwidth / 2.0}]]
set capx [grid [expr {$columnwidth + $channel - $cx1}]]
set width [expr {$capx + $cx2}]
set mirrorx [grid [expr {$width / 2.0 - [middle $nx1 $nx2]}]]
set mirrory [grid [expr {-$ny1}]]
set bottom [expr {$mirrory + $ny2 + $gap}]
set pairx [grid [expr {$columnx - [middle $ax1 $ax2]}]]
set pairy [grid [expr {$bottom - $ay1}]]
set rowsx [grid [expr {$columnx - [middle $px1 $px2]}]]
set rowsy [grid [expr {$pairy + $ay2 + $gap - $py1}]]
set capy [grid [expr {$bottom - $cy1}]]

kirnoise::place ota_nmirror_ring $mirrorx $mirrory mirror
kirnoise::place ota_pair_ring $pairx $pairy pair
kirnoise::place ota_prows_ring $rowsx $rowsy prows
kirnoise::place ota_cc $capx $capy cc

# ROUTING

# d1 and o1 leave the pair over its outer boundaries between an XM1 and an
# XM2 unit, so that each crosses both gates alike, and jog in the gap above
# the pair to the load: d1 onto the load's diode strap, o1 at its mirror
# image about the column.
set diode [track prows [net $xm3 d] m3 ota_pload]
set d1x [grid [middle [lindex $diode 0] [lindex $diode 2]]]
set o1x [grid [expr {2 * $columnx - $d1x}]]
set previous {}
set boundaries {}
foreach unit [dict get [kirnoise::describe ota_pair] units] {
    if {[dict get $unit group] eq "dummy"} {
        continue
    }
    if {$previous ne {} && [dict get $previous group] ne [dict get $unit group]} {
        lappend boundaries [grid [expr {$pairx + [middle [dict get $previous x] [dict get $unit x]]}]]
    }
    set previous $unit
}
set jogy [grid [middle [lindex [kirnoise::ring_side pair top] 3] [lindex [kirnoise::ring_side prows bottom] 1]]]
set half [expr {$strap / 2.0}]
foreach {from to low high} [list [lindex $boundaries end] $d1x \
        [track pair [net $xm1 d] m2 ota_pair] [list [track prows [net $xm3 d] m2 ota_pload]] \
        [lindex $boundaries 0] $o1x \
        [track pair [net $xm2 d] m2 ota_pair] [list [track prows [net $xm4 d] m2 ota_pload] \
                                                   [track prows [net $xm6 g] m2 ota_psecond]]] {
    set lowy [grid [middle [lindex $low 1] [lindex $low 3]]]
    kirnoise::via m2 m3 $from $lowy h
    kirnoise::strap m3 [expr {$from - $half}] $lowy [expr {$from + $half}] $jogy
    kirnoise::strap m3 [expr {min($from, $to) - $half}] [expr {$jogy - $half}] \
        [expr {max($from, $to) + $half}] [expr {$jogy + $half}]
    set ys [list $jogy]
    foreach rect $high {
        set y [grid [middle [lindex $rect 1] [lindex $rect 3]]]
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
set taily [grid [middle [lindex $tail 1] [lindex $tail 3]]]
set bary [grid [middle [lindex [kirnoise::ring_side pair bottom] 1] [lindex [kirnoise::ring_side mirror top] 3]]]
set taildrains [track mirror [net $xm5 d] m2 ota_nmirror]
foreach x [list [lindex $boundaries 0] [lindex $boundaries end]] {
    kirnoise::strap m2 [expr {$x - $half}] [expr {$bary - $half}] [expr {$x + $half}] $taily
    drop $x [list [list $x $bary $x $bary] $taildrains]
}

# Output: second-stage drains, the sink's drains and the capacitor's bottom plate
set outx [grid [expr {$columnwidth + 1.0}]]
set second [track prows [net $xm6 d] m2 ota_psecond]
set secondy [grid [middle [lindex $second 1] [lindex $second 3]]]
set secondx [grid [expr {[lindex $second 2] - 0.3}]]
kirnoise::via m2 m3 $secondx $secondy h
kirnoise::strap m3 $secondx [expr {$secondy - $half}] [expr {$outx + $half}] [expr {$secondy + $half}]
set sink [track mirror [net $xm7 d] m2 ota_nmirror]
set sinky [grid [middle [lindex $sink 1] [lindex $sink 3]]]
kirnoise::via m2 m3 $outx $sinky h
kirnoise::strap m3 [expr {$outx - $half}] $sinky [expr {$outx + $half}] $secondy
set plate [track cc [lindex $cc 1] [dict get [kirnoise::device mim] bottom] ota_cc]
set platey [grid [expr {[lindex $plate 1] + 1.0}]]
kirnoise::strap m3 $outx [expr {$platey - $half}] [lindex $plate 0] [expr {$platey + $half}]

# Rz above the PMOS ring on the o1 strap, its z end to the capacitor's top bar
set rzx $o1x
set rzy [grid [expr {$rowsy + $py2 + $gap - $ry1}]]
kirnoise::place ota_rz $rzx $rzy rz
set oterminal [track rz $oend m1 ota_rz]
set otermy [grid [middle [lindex $oterminal 1] [lindex $oterminal 3]]]
kirnoise::via m1 m3 $o1x $otermy
set gatetrack [track prows [net $xm6 g] m2 ota_psecond]
kirnoise::strap m3 [expr {$o1x - $half}] [middle [lindex $gatetrack 1] [lindex $gatetrack 3]] \
    [expr {$o1x + $half}] $otermy
set zterminal [track rz $zend m1 ota_rz]
set ztermy [grid [middle [lindex $zterminal 1] [lindex $zterminal 3]]]
kirnoise::via m1 m4 $rzx $ztermy
set bar [track cc $zend [dict get [kirnoise::device mim] top] ota_cc]
kirnoise::strap m4 [expr {$rzx - $half}] [expr {$ztermy - $half}] [lindex $bar 0] [expr {$ztermy + $half}]
if {$ztermy < [lindex $bar 1] || $ztermy > [lindex $bar 3]} {
    set topbary [grid [middle [lindex $bar 1] [lindex $bar 3]]]
    set barx [grid [expr {[lindex $bar 0] + $half}]]
    kirnoise::strap m4 [expr {$barx - $half}] [tcl::mathfunc::min $ztermy $topbary] \
        [expr {$barx + $half}] [tcl::mathfunc::max $ztermy $topbary]
    kirnoise::strap m4 [expr {$rzx - $half}] [expr {$ztermy - $half}] [expr {$barx + $half}] [expr {$ztermy + $half}]
}

# Substrate rings joined on first metal at both ends and in the middle
set upper [kirnoise::ring_side pair bottom]
set lower [kirnoise::ring_side mirror top]
set left [expr {max([lindex $upper 0], [lindex $lower 0]) + 1.0}]
set right [expr {min([lindex $upper 2], [lindex $lower 2]) - 1.0}]
foreach x [list $left [middle $left $right] $right] {
    set x [grid $x]
    kirnoise::strap m1 [expr {$x - 0.5}] [lindex $lower 1] [expr {$x + 0.5}] [lindex $upper 3]
}

# PORT LABELS IN THE TOP CELL
set side [kirnoise::ring_side mirror bottom]
pad [net $xm8 b] m1 $side [grid [expr {[lindex $side 0] + 2.0}]]
set side [kirnoise::ring_side prows top]
pad [net $xm3 b] m1 $side [grid [expr {[lindex $side 0] + 2.0}]]
foreach {instance net cell} [list mirror [net $xm8 g] ota_nmirror pair [net $xm1 g] ota_pair \
                                  pair [net $xm2 g] ota_pair] {
    set rect [track $instance $net m2 $cell]
    pad $net m2 $rect [grid [expr {[lindex $rect 0] + 0.6}]]
}
pad [net $xm6 d] m3 [list [expr {$outx - $half}] $sinky [expr {$outx + $half}] $secondy] $outx

kirnoise::gds $top [file join [pwd] $build $top.gds]
puts "layout: wrote [file join $build $top.gds]"

} message]} {
    puts stderr "layout: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
