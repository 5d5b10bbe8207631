namespace import -force ::tcltest::*
kirnoise::kit sky130
kirnoise::configure -output [file join $::kirnoise_tests(scratch) geometry]

# SNAP AND CENTRES
test geometry-snap "lengths round to the nearest 5 nm step in both directions" -body {
    lmap v {1.0024 1.0026 -0.0026 2.5} {format %.3f [kirnoise::snap $v]}
} -result {1.000 1.005 -0.005 2.500}

test geometry-snap-garbled "a length that is not a number is refused by name" -body {
    ::kirnoise_tests::refusal {kirnoise::snap 1.0x}
} -match glob -result {*value*}

test geometry-centres "a rectangle's centre, either corner first" -body {
    list [kirnoise::centre_x {1.0 2.0 3.0 6.0}] [kirnoise::centre_y {1.0 2.0 3.0 6.0}] \
        [kirnoise::centre_x {3.0 6.0 1.0 2.0}] [kirnoise::centre_y {3.0 6.0 1.0 2.0}]
} -result {2.0 4.0 2.0 4.0}

# CLEARANCE
test geometry-clear-edge "a position just inside the distance blocks, one at it does not" -body {
    list [kirnoise::clear_of 10.0 {8.0 11.99} 2.0] [kirnoise::clear_of 10.0 {8.0 12.0} 2.0] \
        [kirnoise::clear_of 10.0 {} 2.0]
} -result {0 1 1}

# PORT RECTANGLES
test geometry-port-rects "a placed primitive's ports by metal, edge and drawing cell" -body {
    kirnoise::mirror g_row -device nmos -w 2 -l 0.5 -nf 2 -ratio {2} -drains {d} -gate g
    kirnoise::guardring g_ring -tap ptap -net vss -cell g_row
    magic::cellname create g_parent
    magic::load g_parent
    kirnoise::place g_ring 10 20 ring
    set all [kirnoise::port_rects ring vss m1]
    set bottom [kirnoise::port_rects ring vss m1 bottom]
    set top [kirnoise::port_rects ring vss m1 top]
    list [expr {[llength $all] > [llength $bottom]}] [llength $bottom] \
        [expr {[lindex $bottom 0 3] < [lindex $top 0 1]}]
} -result {1 1 1}

test geometry-port-rects-missing "a net with no port on that metal fails by name" -body {
    ::kirnoise_tests::refusal {kirnoise::port_rects ring vss m5}
} -match glob -result {*ring has no vss on m5*}

test geometry-box "a drawn cell's box in microns" -body {
    lassign [kirnoise::box g_ring] x1 y1 x2 y2
    expr {$x2 > $x1 && $y2 > $y1}
} -result 1
