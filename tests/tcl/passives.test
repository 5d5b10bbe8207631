namespace import -force ::tcltest::*
kirnoise::kit sky130
set folder [file join $::kirnoise_tests(scratch) passives]
kirnoise::configure -output $folder

# A chain that is accepted, changed one argument at a time below.
proc good_chain {name args} {
    set base {-device res_xhigh_po_0p35 -l 2.5 -nets {ibias rb1 rb2 rb3 sink_gate}}
    return [kirnoise::resistorchain $name {*}[dict merge $base $args]]
}

# Resistors of a flattened copy of a cell as Magic extracts them, each as
# its two end nets sorted, then its length.
proc ::kirnoise_tests::extracted_resistors {cell} {
    set here [pwd]
    set copy ${cell}_extracted
    magic::load $cell
    magic::select top cell
    magic::flatten $copy
    # Without a cleared selection the load keeps the old edit cell
    magic::select clear
    magic::load $copy
    magic::cellname filepath $copy $::folder
    cd $::folder
    magic::extract all
    magic::ext2spice lvs
    magic::ext2spice -o $copy.spice
    cd $here
    set handle [open [file join $::folder $copy.spice] r]
    set text [read $handle]
    close $handle
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^X\S+ (\S+) (\S+) \S+ sky130_fd_pr__res_\S+ l=(\S+)} $line -> a b l]} {
            lappend result [list {*}[lsort [list $a $b]] $l]
        }
    }
    return [lsort $result]
}

# KIT TABLE

test passives-kit-xhigh "every xhigh_po body width is a resistor of the kit" -body {
    set result {}
    foreach name {0p35 0p69 1p41 2p85 5p73} {
        set role [kirnoise::role_of sky130_fd_pr__res_xhigh_po_$name]
        lappend result $role [kirnoise::rule devices $role width]
    }
    set result
} -result {res_xhigh_po_0p35 0.35 res_xhigh_po_0p69 0.69 res_xhigh_po_1p41 1.41 res_xhigh_po_2p85 2.85 res_xhigh_po_5p73 5.73}

test passives-kit-shapes "high_po and xhigh_po units are found by their own body layer" -body {
    list [kirnoise::rule devices res_high_po_1p41 shapes body] \
        [kirnoise::rule devices res_xhigh_po_0p35 shapes body]
} -result {{ppolyres xpolycontact} {xpolyres xpolycontact}}

# RESISTOR CHAIN

test passives-chain-ports "a chain of four has both ends on top and joins between" -body {
    good_chain c_four -groups {XR2 XR3 XR4 XR5}
    set result {}
    foreach port [kirnoise::ports c_four] {
        lappend result [lindex $port 0] [lindex $port 6]
    }
    set result
} -result {rb1 {} rb2 {} rb3 {} ibias top sink_gate top}

test passives-chain-odd "a chain of three ends at the bottom of its last segment" -body {
    good_chain c_three -nets {a b c d}
    lmap port [kirnoise::ports c_three] {
        if {[lindex $port 6] eq {}} continue
        list [lindex $port 0] [lindex $port 6]
    }
} -result {{a top} {d bottom}}

test passives-chain-spice "the chain's subcircuit holds the four resistors in series" -body {
    set files [kirnoise::write c_four]
    set handle [open [lindex $files 2] r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    lsearch -all -inline $lines X*
} -result {{Xunit_0 ibias rb1 vss sky130_fd_pr__res_xhigh_po_0p35 L=2.5 mult=1 m=1} {Xunit_1 rb2 rb1 vss sky130_fd_pr__res_xhigh_po_0p35 L=2.5 mult=1 m=1} {Xunit_2 rb2 rb3 vss sky130_fd_pr__res_xhigh_po_0p35 L=2.5 mult=1 m=1} {Xunit_3 sink_gate rb3 vss sky130_fd_pr__res_xhigh_po_0p35 L=2.5 mult=1 m=1}}

test passives-chain-extracted "Magic extracts the drawn chain as four resistors in series" -body {
    ::kirnoise_tests::extracted_resistors c_four
} -result {{ibias rb1 2.5} {rb1 rb2 2.5} {rb2 rb3 2.5} {rb3 sink_gate 2.5}}

test passives-chain-lengths "segments of unequal length are joined and extracted with their lengths" -body {
    good_chain c_unequal -l {2.5 5.5 0.5} -nets {a b c d}
    ::kirnoise_tests::extracted_resistors c_unequal
} -result {{a b 2.5} {b c 5.5} {c d 0.5}}

# Refused arguments, each by the parameter's name and with no cell left
foreach {case arguments message} {
    nan       {-l long}
    {kirnoise::resistorchain: l = "long" is not a number}
    minimum   {-l 0.495}
    {kirnoise::resistorchain: l = 0.495 um is below the minimum of 0.5 um for sky130_fd_pr__res_xhigh_po_0p35}
    grid      {-l 2.502}
    {kirnoise::resistorchain: l = 2.502 um is off the 0.005 um grid}
    listnan   {-l {2.5 2.5 x 2.5}}
    {kirnoise::resistorchain: l = "x" is not a number}
    count     {-l {2.5 2.5}}
    {kirnoise::resistorchain: l = {2.5 2.5} needs one length, or one for each of the 4 segments}
    nets      {-nets {a b}}
    {kirnoise::resistorchain: nets = {a b} needs at least three nets, two segments}
    netname   {-nets {a b-c d}}
    {kirnoise::resistorchain: nets = "b-c" is not a net name}
    groups    {-groups {XR2 XR3}}
    {kirnoise::resistorchain: groups = {XR2 XR3} needs one name for each of the 4 segments}
    mim       {-device mim}
    {kirnoise::resistorchain: device = mim is not a resistor}
    device    {-device res_xhigh_po_nokit}
    {kirnoise: kit sky130 has no device "res_xhigh_po_nokit" *}
} {
    test passives-chain-refused-$case "a chain with a bad argument ($case) is refused by name" -body {
        ::kirnoise_tests::refusal [list good_chain c_bad_$case {*}$arguments]
    } -match glob -result $message
    test passives-chain-clean-$case "a refused chain ($case) leaves no cell" -body {
        ::kirnoise_tests::refused_cleanly c_clean_$case [list good_chain c_clean_$case {*}$arguments]
    } -result refused
}

test passives-chain-nokit "the made-up kit nokit is refused by name and the chain still draws on sky130" -body {
    set message [::kirnoise_tests::refusal {kirnoise::kit nokit}]
    list [string match {*unknown kit "nokit"*} $message] [kirnoise::kit] [good_chain c_after_nokit]
} -result {1 sky130 c_after_nokit}

# MIM ARRAY

test passives-mim-bar-bottom "with the bar below, the bar lies under every sheet" -body {
    kirnoise::mimarray m_below -w 10 -l 10 -units 3 -columns 2 -top t -bottom b -bar bottom
    set bar [lindex [kirnoise::ports m_below t] 0]
    set result [lindex $bar 6]
    foreach sheet [kirnoise::ports m_below b] {
        lappend result [expr {[lindex $bar 5] < [lindex $sheet 3]}]
    }
    set result
} -result {bottom 1 1}

test passives-mim-partial-row "a row short of units lies next to the bar and its sheet covers its units only" -body {
    set widths {}
    foreach name {m_below m_above} bar {bottom top} {
        if {$name eq "m_above"} {
            kirnoise::mimarray m_above -w 10 -l 10 -units 3 -columns 2 -top t -bottom b
        }
        set sheets [lsort -integer -index 3 [kirnoise::ports $name b]]
        set barport [lindex [kirnoise::ports $name t] 0]
        set near [expr {$bar eq "bottom" ? [lindex $sheets 0] : [lindex $sheets end]}]
        set far [expr {$bar eq "bottom" ? [lindex $sheets end] : [lindex $sheets 0]}]
        lappend widths [expr {[lindex $near 4] - [lindex $near 2] < [lindex $far 4] - [lindex $far 2]}]
    }
    set widths
} -result {1 1}

test passives-mim-bar-refused "a bar that is neither top nor bottom is refused by name" -body {
    ::kirnoise_tests::refusal {kirnoise::mimarray m_side -w 10 -l 10 -units 2 -top t -bottom b -bar left}
} -result {kirnoise::mimarray: bar = left is neither top nor bottom}

test passives-mim-full-sheet "a full array keeps one sheet a row, joined into one plate" -body {
    kirnoise::mimarray m_full -w 10 -l 10 -units 4 -columns 2 -top t -bottom b
    set sheets [kirnoise::ports m_full b]
    list [llength $sheets] [expr {[lindex $sheets 0 2] == [lindex $sheets 1 2] && [lindex $sheets 0 4] == [lindex $sheets 1 4]}]
} -result {2 1}
