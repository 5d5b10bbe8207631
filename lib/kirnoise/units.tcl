# UNIT DEVICES FROM THE KIT'S GENERATOR

# Where views and the unit cells they use are written.
proc kirnoise::configure {args} {
    variable output
    set owner kirnoise::configure
    set settings [options $owner $args [list output $output] {}]
    set output [dict get $settings output]
    return $output
}

proc kirnoise::output_folder {} {
    variable output
    if {$output eq {}} {
        return [file join [pwd] build primitives [kit]]
    }
    return $output
}

# Draw one unit with the kit's generator and return its cell name. The
# generator's own check may quietly clamp a value; that is refused here.
proc kirnoise::unit {role args} {
    set spec [device $role]
    set generator [dict get $spec generator]
    set library [namespace qualifiers $generator]
    set base [namespace tail $generator]
    set wanted [dict merge [dict get $spec options] $args]
    set parameters [dict merge [${generator}_defaults] $wanted]
    set checked [${generator}_check $parameters]
    foreach key [dict keys $args] {
        set asked [dict get $args $key]
        set given [dict get $checked $key]
        if {[string is double -strict $asked] && [string is double -strict $given]} {
            if {abs($asked - $given) > 1e-9} {
                error "kirnoise: the kit generator $base changed $key from $asked to $given"
            }
        }
    }
    set name ${base}_[magic::get_gencell_hash $checked]
    if {[::magic::cellname list exists $name] ne "0"} {
        return $name
    }
    ::magic::suspendall
    ::magic::cellname create $name
    ::magic::pushstack $name
    set failed [catch {${generator}_draw $checked} message]
    ::magic::property library $library
    ::magic::property gencell $base
    ::magic::property parameters $checked
    ::magic::popstack
    ::magic::resumeall
    if {$failed} {
        error "kirnoise: the kit generator $base failed: $message"
    }
    return $name
}

# SHAPES OF A UNIT
#
# Magic's Tcl has no query for the rectangles of a cell, so the unit is
# written to the output folder and its .mag file is read back.

proc kirnoise::unit_shapes {cell} {
    variable shapes
    if {[info exists shapes($cell)]} {
        return $shapes($cell)
    }
    set folder [file join [output_folder] units]
    file mkdir $folder
    ::magic::cellname filepath $cell $folder
    ::magic::writeall force $cell
    set path [file join $folder $cell.mag]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set layers [dict create]
    set current {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> current]} {
            continue
        }
        if {[regexp {^magscale (\d+) (\d+)$} $line -> a b] && ($a != 1 || $b != 2)} {
            error "kirnoise: $path has magscale $a $b, kirnoise reads only 1 2"
        }
        if {$current ni {checkpaint properties end labels} &&
                [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend layers $current [list $x1 $y1 $x2 $y2]
        }
    }
    set shapes($cell) $layers
    return $layers
}

proc kirnoise::shapes_of {cell types} {
    set layers [unit_shapes $cell]
    set result {}
    foreach type $types {
        if {[dict exists $layers $type]} {
            lappend result {*}[dict get $layers $type]
        }
    }
    return $result
}

proc kirnoise::shapes_bbox {cell} {
    set all {}
    dict for {type rects} [unit_shapes $cell] {
        lappend all {*}$rects
    }
    return [draw::union $all]
}

# Rectangles that overlap or touch form one cluster; each cluster is
# returned as its bounding box, sorted left to right.
proc kirnoise::clusters {rects} {
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] a1 b1 a2 b2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $rects $j] c1 d1 c2 d2
            if {$a1 <= $c2 && $c1 <= $a2 && $b1 <= $d2 && $d1 <= $b2} {
                set p [root parent $i]
                set q [root parent $j]
                set parent($p) $q
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [root parent $i] [lindex $rects $i]
    }
    set result {}
    dict for {key members} $groups {
        lappend result [draw::union $members]
    }
    return [lsort -integer -index 0 $result]
}

proc kirnoise::root {arrayname i} {
    upvar 1 $arrayname parent
    while {$parent($i) != $i} {
        set i $parent($i)
    }
    return $i
}

# A MOS unit as columns of first metal on source and drain, gate pads on top,
# the diffusion's y range and the cell's box.
proc kirnoise::mos_geometry {role cell} {
    set spec [device $role]
    set diffusion [draw::union [shapes_of $cell [dict get $spec shapes diffusion]]]
    lassign $diffusion -> dy1 -> dy2
    set columns {}
    set pads {}
    foreach group [clusters [shapes_of $cell [dict get $spec shapes metal]]] {
        lassign $group x1 y1 x2 y2
        set middle [expr {($y1 + $y2) / 2}]
        if {$middle > $dy1 && $middle < $dy2} {
            lappend columns $group
        } elseif {$middle >= $dy2} {
            lappend pads $group
        } else {
            error "kirnoise: unit $cell has first metal below its diffusion"
        }
    }
    return [dict create columns $columns pads $pads diffusion $diffusion \
                bbox [shapes_bbox $cell]]
}
