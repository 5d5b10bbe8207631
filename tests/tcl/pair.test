namespace import -force ::tcltest::*
kirnoise::kit sky130
kirnoise::configure -output [file join $::kirnoise_tests(scratch) pair]

# TRACK STACK FROM THE DESCRIPTION

# Nets of a row's second-metal tracks, top to bottom, from its ports.
proc ::kirnoise_tests::track_stack {cell} {
    set rows {}
    foreach port [kirnoise::ports $cell] {
        lassign $port net metal x1 y1
        if {$metal ne "m2"} {
            continue
        }
        if {[list $y1 $net] ni $rows} {
            lappend rows [list $y1 $net]
        }
    }
    return [lmap row [lsort -integer -decreasing -index 0 $rows] {lindex $row 1}]
}

# Nets above and below each track of net, sorted, with the partner net
# written as other, so that the two sides of a pair compare equal when they
# see the same stack.
proc ::kirnoise_tests::neighbours {cell net partner} {
    set stack [track_stack $cell]
    set result {}
    foreach index [lsearch -all -exact $stack $net] {
        foreach next [list [expr {$index - 1}] [expr {$index + 1}]] {
            set name [lindex $stack $next]
            if {$name eq {}} {
                set name none
            } elseif {$name eq $partner} {
                set name other
            }
            lappend result $name
        }
    }
    return [lsort $result]
}

proc ::kirnoise_tests::balanced {cell a b} {
    set sideA [neighbours $cell $a $b]
    set sideB [neighbours $cell $b $a]
    if {$sideA eq $sideB} {
        return balanced
    }
    return "$a {$sideA} against $b {$sideB}"
}

# PAIR TRACKS

test pair-stack "a pair's drains lie between two source tracks under a rail track" -body {
    kirnoise::pair p_two -device nmos -w 8 -l 2 -nf 4 -units 2 \
        -gates {ga gb} -drains {da db} -source s
    ::kirnoise_tests::track_stack p_two
} -result {ga gb vss s da db s}

foreach {case settings} {
    two-units  {-w 8 -l 2 -nf 4 -units 2 -source s}
    four-small {-w 2 -l 0.5 -nf 2 -units 4 -source s}
    rail-source {-w 4 -l 1 -nf 2 -units 2 -source vss}
} {
    test pair-balanced-$case "both drains of a pair see the same tracks ($case)" -body {
        set name p_[string map {- _} $case]
        kirnoise::pair $name -device nmos {*}$settings -gates {ga gb} -drains {da db}
        ::kirnoise_tests::balanced $name da db
    } -result balanced
}

test pair-balance-sees-mirror "the comparison tells the drains of a mirror apart" -body {
    kirnoise::mirror p_mirror -device nmos -w 2 -l 0.5 -nf 2 -ratio {2 2} -drains {a b} -gate g
    ::kirnoise_tests::balanced p_mirror a b
} -result {a {g other} against b {other vss}}

test pair-balance-missing-net "the comparison of a net with no track fails" -body {
    ::kirnoise_tests::balanced p_two da nonet
} -result {da {db s} against nonet {}}
