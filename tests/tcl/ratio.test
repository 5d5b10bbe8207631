namespace import -force ::tcltest::*
kirnoise::kit sky130
set folder [file join $::kirnoise_tests(scratch) ratio]
kirnoise::configure -output $folder

proc ratio_mirror {name ratio args} {
    set drains {}
    for {set g 0} {$g < [llength $ratio]} {incr g} {
        lappend drains d$g
    }
    return [kirnoise::mirror $name -device nmos -w 1 -l 0.5 -nf 1 -ratio $ratio \
                -drains $drains -gate g {*}$args]
}

test ratio-1-3-refused "ratio 1 3 cannot share a centroid in one row" -body {
    ::kirnoise_tests::refusal {ratio_mirror r_13 {1 3}}
} -result {kirnoise::mirror: ratio {1 3} cannot share a centroid in one row: 2 groups have an odd unit count (1, 3), at most one may}

test ratio-1-4-accepted "ratio 1 4 is accepted" -body {
    ratio_mirror r_14 {1 4}
} -result r_14

test ratio-1-1-one-finger-refused "a one-finger 1 1 is refused by its ratio" -body {
    ::kirnoise_tests::refusal {ratio_mirror r_11 {1 1}}
} -match glob -result {*ratio {1 1} cannot share a centroid*}

test ratio-single-group "a single group is a plain row" -body {
    ratio_mirror r_7 {7}
    llength [dict get [kirnoise::describe r_7] units]
} -result 9

test ratio-order-1-4 "units of 1 4 lie B B A B B between dummies" -body {
    set groups {}
    foreach unit [dict get [kirnoise::describe r_14] units] {
        lappend groups [dict get $unit group]
    }
    set groups
} -result {dummy G1 G1 G0 G1 G1 dummy}

# CENTROIDS FROM THE DESCRIPTION FILE
#
# Unequal groups in both orders, and a three-group mirror in both orders.
foreach {case ratio} {
    1-4    {1 4}
    4-1    {4 1}
    2-6    {2 6}
    6-2    {6 2}
    1-8-14 {1 8 14}
    14-8-1 {14 8 1}
} {
    test ratio-centroid-$case "each group's centroid is at the row centre ($ratio)" -body {
        ratio_mirror r_c_[string map {- _} $case] $ratio -groups [lrange {A B C} 0 [expr {[llength $ratio] - 1}]]
        set files [kirnoise::write r_c_[string map {- _} $case]]
        set offset [::kirnoise_tests::centroid_offset [lindex $files end]]
        expr {$offset < 0.0005}
    } -result 1
}

test ratio-centroid-pair "both sides of a pair share the centroid" -body {
    kirnoise::pair r_pair -device nmos -w 2 -l 0.5 -nf 2 -units 4 \
        -gates {ga gb} -drains {da db} -source s
    set files [kirnoise::write r_pair]
    expr {[::kirnoise_tests::centroid_offset [lindex $files end]] < 0.0005}
} -result 1

test ratio-pair-order "a pair of four a side is ABBABAAB" -body {
    set groups {}
    foreach unit [dict get [kirnoise::describe r_pair] units] {
        lappend groups [dict get $unit group]
    }
    set groups
} -result {dummy A B B A B A A B dummy}

test ratio-pair-odd-refused "three units a side is refused" -body {
    ::kirnoise_tests::refusal {
        kirnoise::pair r_pair3 -device nmos -w 2 -l 0.5 -nf 2 -units 3 \
            -gates {ga gb} -drains {da db} -source s
    }
} -match glob -result {*units = 3 per side cannot be common centroid*}

test ratio-description-garbled "a garbled description file is refused" -body {
    set path [file join $::kirnoise_tests(scratch) garbled.desc]
    set handle [open $path w]
    puts $handle "cell x\nunit only three"
    close $handle
    ::kirnoise_tests::refusal {kirnoise::description_read $path}
} -match glob -result {*line 2: a unit line has seven fields}

test ratio-description-missing "a missing description file is refused" -body {
    ::kirnoise_tests::refusal {kirnoise::description_read [file join $::kirnoise_tests(scratch) none.desc]}
} -match glob -result {*cannot read description*}
