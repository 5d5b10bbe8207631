namespace import -force ::tcltest::*
kirnoise::kit sky130
set ::caparray_folder [file join $::kirnoise_tests(scratch) caparray]
kirnoise::configure -output $::caparray_folder

# The integrator's array, changed one argument at a time below.
proc good_caparray {name args} {
    set base {-w 11.03 -l 11.03 -groups {cs 8 cf 8} -top {cs cs_top cf vg}
              -bottom {cs cs_bot cf vout} -dummy vss}
    return [kirnoise::caparray $name {*}[dict merge $base $args]]
}

# Capacitors of a flattened copy of a cell as Magic extracts them: each
# pair of plate nets, top plate first, with its count of units.
proc ::kirnoise_tests::extracted_capacitors {cell} {
    set here [pwd]
    set copy ${cell}_extracted
    magic::load $cell
    magic::select top cell
    magic::flatten $copy
    magic::select clear
    magic::load $copy
    magic::cellname filepath $copy $::caparray_folder
    cd $::caparray_folder
    magic::extract all
    magic::ext2spice lvs
    magic::ext2spice -o $copy.spice
    cd $here
    return [::kirnoise_tests::capacitor_count [file join $::caparray_folder $copy.spice]]
}

proc ::kirnoise_tests::capacitor_count {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set counts [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^X\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 } $line -> a b]} {
            dict incr counts "$a $b"
        }
    }
    return [lsort -index 0 [lmap {pair count} $counts {list {*}$pair $count}]]
}

# Largest distance of any group's centroid from the array centre, in x or y.
proc ::kirnoise_tests::centroid_offset_2d {path} {
    set description [kirnoise::description_read $path]
    lassign [dict get $description centre] cx cy
    set sums [dict create]
    foreach unit [dict get $description units] {
        set group [dict get $unit group]
        if {$group eq "dummy"} {
            continue
        }
        dict lappend sums $group [list [dict get $unit x] [dict get $unit y]]
    }
    set worst 0.0
    dict for {group places} $sums {
        set x [expr {[tcl::mathop::+ {*}[lmap p $places {lindex $p 0}]] / double([llength $places])}]
        set y [expr {[tcl::mathop::+ {*}[lmap p $places {lindex $p 1}]] / double([llength $places])}]
        set worst [expr {max($worst, abs($x - $cx), abs($y - $cy))}]
    }
    return $worst
}

# THE INTEGRATOR'S ARRAY

test caparray-accepted "the integrator's array of 8 and 8 units is four by four, ABBA in columns" -body {
    good_caparray a_int
    set record [kirnoise::describe a_int]
    list [dict get $record rows] [dict get $record order]
} -result {4 {cf cs cs cf}}

test caparray-drc "the integrator's array has no DRC error under the full rules" -body {
    kirnoise::drc a_int
} -result 0

test caparray-centroid "each group's centroid lies within 0.05 um of the array centre" -body {
    set files [kirnoise::write a_int]
    expr {[::kirnoise_tests::centroid_offset_2d [lindex $files 3]] < 0.05}
} -result 1

test caparray-ring "every place around the core holds a dummy and every core place a unit" -body {
    set description [kirnoise::description_read [file join $::caparray_folder a_int.desc]]
    set wrong {}
    foreach unit [dict get $description units] {
        set row [dict get $unit row]
        set column [dict get $unit position]
        set ring [expr {$row == 0 || $row == 5 || $column == 0 || $column == 5}]
        if {$ring != ([dict get $unit group] eq "dummy")} {
            lappend wrong $row,$column
        }
        dict set seen $row,$column 1
    }
    list [dict size $seen] [llength [dict get $description units]] $wrong
} -result {36 36 {}}

test caparray-extracted "Magic extracts eight units on each group's nets and the dummies on vss" -body {
    ::kirnoise_tests::extracted_capacitors a_int
} -result {{cs_top cs_bot 8} {vg vout 8} {vss vss 20}}

test caparray-spice "the subcircuit holds the same capacitors as the extraction" -body {
    ::kirnoise_tests::capacitor_count [file join $::caparray_folder a_int.spice]
} -result {{cs_top cs_bot 8} {vg vout 8} {vss vss 20}}

test caparray-ports "each group's bars lie outside the ring on its own side" -body {
    magic::cellname create a_holder
    magic::load a_holder
    kirnoise::place a_int 10 20 array
    set result {}
    foreach net {cs_top cs_bot vg vout} {
        lassign [lindex [kirnoise::port array $net] 0] name metal x1 y1 x2 y2 edge
        lappend result $net $metal $edge [expr {$y2 < 20 || $y1 > 20 + 74.28}]
    }
    set result
} -result {cs_top m5 bottom 1 cs_bot m3 bottom 1 vg m5 top 1 vout m3 top 1}

test caparray-sides "-sides turns the groups round" -body {
    good_caparray a_turned -sides {cs north cf south}
    lmap port [kirnoise::ports a_turned] {
        if {[lindex $port 6] eq {}} continue
        list [lindex $port 0] [lindex $port 6]
    }
} -result {{cs_top top} {cs_bot top} {vg bottom} {vout bottom}}

test caparray-odd-centre "a group on the centre column keeps the centre and the array is DRC clean" -body {
    kirnoise::caparray a_odd -w 5 -l 5 -groups {a 4 b 2} -rows 2 \
        -top {a at b bt} -bottom {a ab b bb} -dummy vss
    set files [kirnoise::write a_odd]
    list [dict get [kirnoise::describe a_odd] order] \
        [expr {[::kirnoise_tests::centroid_offset_2d [lindex $files 3]] < 0.05}] \
        [kirnoise::drc a_odd] [::kirnoise_tests::extracted_capacitors a_odd]
} -result {{a b a} 1 0 {{at ab 4} {bt bb 2} {vss vss 14}}}

# REFUSALS

test caparray-nokit "the made-up kit nokit is refused and the array still draws on sky130" -body {
    set message [::kirnoise_tests::refusal {kirnoise::kit nokit}]
    kirnoise::kit sky130
    list [string match {*unknown kit "nokit"*} $message] [kirnoise::kit] [good_caparray a_after_nokit]
} -result {1 sky130 a_after_nokit}

# Refused arguments, each by the parameter's name and with no cell left
foreach {case arguments message} {
    grid      {-w 11.0325}
    {kirnoise::caparray: w = 11.0325 um is off the 0.005 um grid}
    minimum   {-l 1.995}
    {kirnoise::caparray: l = 1.995 um is below the minimum of 2.0 um for sky130_fd_pr__cap_mim_m3_1}
    maximum   {-w 30.005}
    {kirnoise::caparray: w = 30.005 um is above the maximum of 30.0 um for sky130_fd_pr__cap_mim_m3_1}
    nan       {-l eleven}
    {kirnoise::caparray: l = "eleven" is not a number}
    count     {-groups {cs 8 cf eight}}
    {kirnoise::caparray: groups = "eight" is not a whole number}
    oddrow    {-groups {cs 3 cf 5} -rows 1}
    {kirnoise::caparray: groups = {cs 3 cf 5} cannot interleave about the centre: with 1 row, groups cs, cf have an odd column count (3, 5), and at most one group may}
    three     {-groups {a 1 b 1 c 1} -top {a t1 b t2 c t3} -bottom {a b1 b b2 c b3}}
    {kirnoise::caparray: groups = {a 1 b 1 c 1} cannot interleave about the centre: with 1 row, groups a, b, c have an odd column count (1, 1, 1), and at most one group may}
    columns   {-rows 3}
    {kirnoise::caparray: groups = {cs 8 cf 8} cannot interleave about the centre: units that do not fill whole columns of 3 rows (cs has 8, cf has 8)}
    rows      {-rows 0}
    {kirnoise::caparray: rows = 0 is below the minimum of 1}
    netname   {-dummy v-ss}
    {kirnoise::caparray: dummy = "v-ss" is not a net name}
    shared    {-bottom {cs cs_bot cf vss}}
    {kirnoise::caparray: bottom = vss of group cf is also the net of dummy; *}
    topnet    {-top {cs cs_top}}
    {kirnoise::caparray: top = {cs cs_top} has no net for group cf}
    side      {-sides {cs south cf south}}
    {kirnoise::caparray: sides = {cs south cf south} puts groups cs and cf both on the south side; a side takes one group}
    missing   {-dummy {}}
    {kirnoise::caparray: dummy = "" is not a net name}
    device    {-device res_high_po_0p35}
    {kirnoise::caparray: device = res_high_po_0p35 is not a MIM capacitor}
} {
    test caparray-refused-$case "an array with a bad argument ($case) is refused by name" -body {
        ::kirnoise_tests::refusal [list good_caparray a_bad_$case {*}$arguments]
    } -match glob -result $message
    test caparray-clean-$case "a refused array ($case) leaves no cell" -body {
        ::kirnoise_tests::refused_cleanly a_clean_$case [list good_caparray a_clean_$case {*}$arguments]
    } -result refused
}

test caparray-required "an array without its dummy net is refused by name and leaves no cell" -body {
    set arguments {-w 11.03 -l 11.03 -groups {cs 8 cf 8} -top {cs cs_top cf vg} -bottom {cs cs_bot cf vout}}
    list [::kirnoise_tests::refusal [list kirnoise::caparray a_nodummy {*}$arguments]] \
        [::kirnoise_tests::refused_cleanly a_nodummy [list kirnoise::caparray a_nodummy {*}$arguments]]
} -result {{kirnoise::caparray: option -dummy is required} refused}
