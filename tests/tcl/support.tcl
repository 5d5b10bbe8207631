# Helpers shared by the test files

namespace eval ::kirnoise_tests {}

# The error message of a script that must fail, or a note that it did not.
proc ::kirnoise_tests::refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "(no error)"
}

# Cells that exist now, to compare before and after a refused call.
proc ::kirnoise_tests::cells {} {
    return [lsort [magic::cellname list allcells]]
}

# A refused call must leave exactly the cells there were before it.
proc ::kirnoise_tests::refused_cleanly {name script} {
    set before [cells]
    if {![catch {uplevel 1 $script} message]} {
        return "accepted"
    }
    set after [cells]
    if {$after ne $before} {
        return "cells changed: before {$before} after {$after}"
    }
    if {[magic::cellname list exists $name] ne "0"} {
        return "cell $name exists"
    }
    return refused
}

# Centroid of each group along the row, from a description file.
proc ::kirnoise_tests::centroids {path} {
    set description [kirnoise::description_read $path]
    set sums [dict create]
    set counts [dict create]
    foreach unit [dict get $description units] {
        set group [dict get $unit group]
        dict incr counts $group
        if {![dict exists $sums $group]} {
            dict set sums $group 0.0
        }
        dict set sums $group [expr {[dict get $sums $group] + [dict get $unit x]}]
    }
    set result [dict create centre [lindex [dict get $description centre] 0]]
    dict for {group sum} $sums {
        dict set result $group [expr {$sum / [dict get $counts $group]}]
    }
    return $result
}

# Largest distance of any group's centroid from the row centre, in um.
proc ::kirnoise_tests::centroid_offset {path} {
    set centroids [centroids $path]
    set centre [dict get $centroids centre]
    set worst 0.0
    dict for {group x} $centroids {
        if {$group eq "centre"} {
            continue
        }
        set worst [expr {max($worst, abs($x - $centre))}]
    }
    return $worst
}
