# DRAWING IN THE EDIT CELL
#
# kirnoise::draw works in Magic's internal grid steps; the public procedures
# at the end of this file take microns.

namespace eval kirnoise::draw {}

proc kirnoise::draw::type {name} {
    if {[dict exists [kirnoise::rule layers] $name]} {
        return [kirnoise::rule layers $name]
    }
    return $name
}

proc kirnoise::draw::paint {name x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    ::magic::box values ${x1}i ${y1}i ${x2}i ${y2}i
    ::magic::paint [type $name]
}

proc kirnoise::draw::erase {name x1 y1 x2 y2} {
    ::magic::box values ${x1}i ${y1}i ${x2}i ${y2}i
    ::magic::erase [type $name]
}

# One via level centred on (x, y). A direction h or v puts the extra
# metal of that layer along x or along y.
proc kirnoise::draw::via {lower upper x y {lowerdir v} {upperdir h}} {
    set key $lower,$upper
    if {![dict exists [kirnoise::rule vias] $key]} {
        error "kirnoise: kit [kirnoise::kit] has no via between $lower and $upper"
    }
    set spec [kirnoise::rule vias $key]
    set half [expr {[kirnoise::steps [dict get $spec size]] / 2}]
    set size [expr {2 * $half}]
    foreach side {lower upper} metal [list $lower $upper] dir [list $lowerdir $upperdir] {
        set around [kirnoise::steps [dict get $spec $side around]]
        set along [kirnoise::steps [dict get $spec $side along]]
        set hx [expr {$half + $around}]
        set hy [expr {$half + $around}]
        if {$dir eq "h"} {
            incr hx $along
        } else {
            incr hy $along
        }
        lassign [grow_to_area $metal $hx $hy $dir] hx hy
        paint $metal [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
    paint [dict get $spec type] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A lone pad must still meet the metal's minimum area.
proc kirnoise::draw::grow_to_area {metal hx hy dir} {
    set area [kirnoise::rule metals $metal area]
    set grid [kirnoise::rule grid]
    while {4.0 * $hx * $hy * $grid * $grid < $area - 1e-9} {
        if {$dir eq "h"} {incr hx} else {incr hy}
    }
    return [list $hx $hy]
}

# A stack from one metal to another, for example m1 to m3.
proc kirnoise::draw::stack {from to x y {firstdir v}} {
    set order [kirnoise::rule stack]
    set a [lsearch -exact $order $from]
    set b [lsearch -exact $order $to]
    if {$a < 0 || $b < 0} {
        error "kirnoise: no metal stack between $from and $to in kit [kirnoise::kit]"
    }
    if {$a > $b} {lassign [list $b $a] a b}
    set dir $firstdir
    for {set i $a} {$i < $b} {incr i} {
        set other [expr {$dir eq "v" ? "h" : "v"}]
        via [lindex $order $i] [lindex $order [expr {$i + 1}]] $x $y $dir $other
        set dir $other
    }
}

proc kirnoise::draw::label {net metal x1 y1 x2 y2 {port 0}} {
    ::magic::box values ${x1}i ${y1}i ${x2}i ${y2}i
    ::magic::label $net c [type $metal]
    if {$port} {
        ::magic::port make
    }
}

# Place CELL with its origin at (x, y) in the edit cell. An orientation
# such as 0h mirrors it left to right about its origin.
proc kirnoise::draw::place {cell x y {name {}} {orientation 0}} {
    set parent [::magic::cellname list self]
    ::magic::box values ${x}i ${y}i ${x}i ${y}i
    set instance [::magic::getcell $cell $orientation child 0 0 parent ${x}i ${y}i]
    if {$name ne {}} {
        ::magic::select cell $instance
        ::magic::identify $name
        set instance $name
    }
    ::magic::select clear
    set kirnoise::placed($parent,$instance) [list $cell $x $y]
    return $instance
}

proc kirnoise::draw::union {boxes} {
    set result {}
    foreach b $boxes {
        if {$result eq {}} {
            set result $b
            continue
        }
        lassign $result x1 y1 x2 y2
        lassign $b a1 b1 a2 b2
        set result [list [expr {min($x1,$a1)}] [expr {min($y1,$b1)}] \
                        [expr {max($x2,$a2)}] [expr {max($y2,$b2)}]]
    }
    return $result
}

proc kirnoise::draw::shift {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# CELLS UNDER CONSTRUCTION
#
# A primitive draws inside kirnoise::build; on any error the cells it made
# are deleted and the edit cell is restored.

proc kirnoise::build {name body} {
    set before [allcells]
    set previous [::magic::cellname list self]
    ::magic::cellname create $name
    ::magic::load $name
    ::magic::box values 0 0 0 0
    set code [catch {uplevel 1 $body} result options]
    if {$code == 1} {
        set info $::errorInfo
        load_previous $previous $name
        foreach cell [allcells] {
            if {$cell ni $before} {
                catch {::magic::cellname delete $cell -noprompt}
                if {[::magic::cellname list exists $cell] ne "0"} {
                    catch {::magic::cellname delete $cell}
                }
                array unset kirnoise::described $cell
                array unset kirnoise::placed $cell,*
            }
        }
        return -code error -errorinfo $info $result
    }
    load_previous $previous $name
    return -options $options $result
}

proc kirnoise::allcells {} {
    if {[catch {::magic::cellname list allcells} cells]} {
        return {}
    }
    return $cells
}

proc kirnoise::load_previous {previous name} {
    if {$previous ne {} && $previous ne "(UNNAMED)" && $previous ne $name
            && [::magic::cellname list exists $previous] ne "0"} {
        ::magic::load $previous
    } else {
        ::magic::cellname create kirnoise_scratch
        ::magic::load kirnoise_scratch
    }
}

# PORTS

# Labels in the edit cell for the nets of an enclosed cell's ports, so that a
# flattened extraction keeps the port names. The net of the enclosing ring
# is left to the ring itself.
proc kirnoise::relabel {ports {skip {}}} {
    set done {}
    foreach port $ports {
        lassign $port net metal x1 y1 x2 y2
        if {$net in $done || $net eq $skip} {
            continue
        }
        lappend done $net
        set xc [expr {($x1 + $x2) / 2}]
        set yc [expr {($y1 + $y2) / 2}]
        draw::label $net $metal [expr {$xc - 2}] [expr {$yc - 2}] [expr {$xc + 2}] [expr {$yc + 2}] 1
    }
}

proc kirnoise::ports {cell {net {}}} {
    variable described
    if {![info exists described($cell)]} {
        error "kirnoise: cell $cell was not made by kirnoise"
    }
    set result {}
    foreach port [dict get $described($cell) ports] {
        if {$net eq {} || [lindex $port 0] eq $net} {
            lappend result $port
        }
    }
    if {$net ne {} && $result eq {}} {
        error "kirnoise: cell $cell has no port $net"
    }
    return $result
}

# Ports of a placed instance, in the coordinates of the edit cell.
proc kirnoise::instance_ports {instance {net {}}} {
    variable placed
    set parent [::magic::cellname list self]
    if {![info exists placed($parent,$instance)]} {
        error "kirnoise: no instance $instance placed by kirnoise in $parent"
    }
    lassign $placed($parent,$instance) cell dx dy
    set result {}
    foreach port [ports $cell $net] {
        lassign $port name metal x1 y1 x2 y2 edge
        lappend result [list $name $metal {*}[draw::shift [list $x1 $y1 $x2 $y2] $dx $dy] \
                            $edge {*}[lrange $port 7 end]]
    }
    return $result
}

# PUBLIC DRAWING PROCEDURES (microns)

proc kirnoise::strap {metal x1 y1 x2 y2} {
    set owner kirnoise::strap
    foreach name {x1 y1 x2 y2} {
        number $owner $name [set $name]
    }
    draw::paint $metal [steps $x1] [steps $y1] [steps $x2] [steps $y2]
}

# A via stack; direction h or v is where the lowest metal's pad extends,
# along a horizontal or a vertical wire. The layers above alternate.
proc kirnoise::via {from to x y {direction v}} {
    number kirnoise::via x $x
    number kirnoise::via y $y
    if {$direction ni {h v}} {
        error "kirnoise::via: direction = $direction is neither h nor v"
    }
    draw::stack $from $to [steps $x] [steps $y] $direction
}

# The band of a guard ring on one side, bottom, top, left or right, of a
# placed ring, in microns.
proc kirnoise::ring_side {instance side} {
    variable placed
    variable described
    set parent [::magic::cellname list self]
    if {![info exists placed($parent,$instance)]} {
        error "kirnoise: no instance $instance placed by kirnoise in $parent"
    }
    lassign $placed($parent,$instance) cell dx dy
    if {![dict exists $described($cell) ring]} {
        error "kirnoise: $instance is not a guard ring"
    }
    foreach port [dict get $described($cell) ports] {
        lassign $port net metal x1 y1 x2 y2 edge
        if {$edge eq $side && [lsearch -exact [dict get $described($cell) ringports] $port] >= 0} {
            return [lmap v [draw::shift [list $x1 $y1 $x2 $y2] $dx $dy] {um $v}]
        }
    }
    error "kirnoise: ring $instance has no side $side"
}

proc kirnoise::label {net metal x1 y1 x2 y2 args} {
    netname kirnoise::label net $net
    set port [expr {"-port" in $args}]
    draw::label $net $metal [steps $x1] [steps $y1] [steps $x2] [steps $y2] $port
}

proc kirnoise::place {cell x y {name {}}} {
    number kirnoise::place x $x
    number kirnoise::place y $y
    return [draw::place $cell [steps $x] [steps $y] $name]
}

# A length in microns on the kit's grid
proc kirnoise::snap {value} {
    number kirnoise::snap value $value
    set step [rule grid]
    return [expr {round($value / $step) * $step}]
}

# Centre of a rectangle x1 y1 x2 y2 in microns, on the grid
proc kirnoise::centre_x {rect} {
    return [snap [expr {([lindex $rect 0] + [lindex $rect 2]) / 2.0}]]
}

proc kirnoise::centre_y {rect} {
    return [snap [expr {([lindex $rect 1] + [lindex $rect 3]) / 2.0}]]
}

# Whether a value lies at least distance from every position
proc kirnoise::clear_of {value positions distance} {
    foreach position $positions {
        if {abs($value - $position) < $distance} {
            return 0
        }
    }
    return 1
}

# The bounding box of a cell that kirnoise drew, in microns
proc kirnoise::box {cell} {
    return [lmap v [dict get [describe $cell] bbox] {um $v}]
}

# The rectangles x1 y1 x2 y2 of a net's ports on one metal of a placed
# instance, optionally only those of one edge and of one drawing cell
proc kirnoise::port_rects {instance net metal {edge *} {cell *}} {
    set result {}
    foreach port [port $instance $net] {
        if {[lindex $port 1] eq $metal && [string match $edge [lindex $port 6]]
                && [string match $cell [lindex $port 7]]} {
            lappend result [lrange $port 2 5]
        }
    }
    if {$result eq {}} {
        error "kirnoise: $instance has no $net on $metal at edge $edge from $cell"
    }
    return $result
}

# Port rectangles in microns: {net metal x1 y1 x2 y2 edge cell}, where cell
# is the primitive that drew the port.
proc kirnoise::port {instance net} {
    set result {}
    foreach port [instance_ports $instance $net] {
        lassign $port name metal x1 y1 x2 y2 edge owner
        lappend result [list $name $metal [um $x1] [um $y1] [um $x2] [um $y2] $edge $owner]
    }
    return $result
}
