namespace import -force ::tcltest::*
kirnoise::kit sky130
set folder [file join $::kirnoise_tests(scratch) tgate]
kirnoise::configure -output $folder

# The integrator's top gate, changed one argument at a time below.
proc good_tgate {name args} {
    set base {-wn 10 -ln 0.5 -nfn 2 -wp 25 -lp 0.35 -nfp 2 -nets {clk a b}}
    return [kirnoise::tgate $name {*}[dict merge $base $args]]
}

# Device lines of a written SPICE view.
proc ::kirnoise_tests::spice_devices {path} {
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    return [lsearch -all -inline $lines X*]
}

# Ports of a placed gate as net, metal and edge, and whether the port
# reaches the side of the cell that its edge names.
proc ::kirnoise_tests::edge_ports {cell instance} {
    lassign [dict get [kirnoise::describe $cell] bbox] x1 -> x2
    set west [kirnoise::um $x1]
    set east [kirnoise::um $x2]
    set result {}
    foreach port [kirnoise::port $instance {}] {
        lassign $port net metal p1 -> p3 -> edge
        if {$edge eq "left"} {
            set reaches [expr {abs($p1 - $west) < 1e-6}]
        } elseif {$edge eq "right"} {
            set reaches [expr {abs($p3 - $east) < 1e-6}]
        } else {
            continue
        }
        if {$net in {vdd vss}} {
            continue
        }
        lappend result [list $net $metal $edge $reaches]
    }
    return [lsort $result]
}

# KIT TABLE

test tgate-kit-lvt "the low-threshold transistors are kit roles with the models' minimum sizes" -body {
    set result {}
    foreach model {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt} {
        set role [kirnoise::role_of $model]
        lappend result $role [kirnoise::rule devices $role lmin] [kirnoise::rule devices $role wmin]
    }
    set result
} -result {nmos_lvt 0.15 0.42 pmos_lvt 0.35 0.42}

# GATES OF THE INTEGRATOR

test tgate-bottom "the bottom-plate gate is accepted" -body {
    kirnoise::tgate t_bottom -wn 24 -ln 0.5 -nfn 4 -wp 60 -lp 0.35 -nfp 4 -nets {clk a b}
} -result t_bottom

test tgate-top "the top-plate gate is accepted" -body {
    good_tgate t_top
} -result t_top

test tgate-drc-bottom "the bottom-plate gate has no DRC error" -body {
    kirnoise::drc t_bottom
} -result 0

test tgate-drc-top "the top-plate gate has no DRC error" -body {
    kirnoise::drc t_top
} -result 0

test tgate-spice-bottom "the bottom-plate gate's subcircuit lists the four devices" -body {
    set files [kirnoise::write t_bottom]
    ::kirnoise_tests::spice_devices [lindex $files 2]
} -result {{X0_switch_nmos a clk b vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=24 nf=4 m=1} {X0_switch_pmos b clkb a vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=60 nf=4 m=1} {X1_inverter_nmos clkb clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=1} {X1_inverter_pmos clkb clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 m=1}}

test tgate-spice-top "the top-plate gate's subcircuit lists the four devices" -body {
    set files [kirnoise::write t_top]
    ::kirnoise_tests::spice_devices [lindex $files 2]
} -result {{X0_switch_nmos a clk b vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 m=1} {X0_switch_pmos b clkb a vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=25 nf=2 m=1} {X1_inverter_nmos clkb clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=1} {X1_inverter_pmos clkb clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 m=1}}

# The inner net clkb is no pin, and the pins keep the schematic's order
test tgate-spice-pins "the subcircuit's pins are vdd vss clk a b, without clkb" -body {
    set handle [open [file join $folder t_bottom.spice] r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    lindex $lines 1
} -result {.subckt t_bottom vdd vss clk a b}

test tgate-description "the description names the four groups, NMOS west of PMOS" -body {
    set description [kirnoise::description_read [file join $folder t_bottom.desc]]
    list [dict get $description kind] \
        [lmap unit [dict get $description units] {
            list [dict get $unit group] [dict get $unit row] [dict get $unit position]
        }]
} -result {tgate {{switch_nmos 0 0} {switch_pmos 0 1} {inverter_nmos 1 0} {inverter_pmos 1 1}}}

test tgate-ports "A and CLK reach the west edge, B the east edge, the rings carry the supplies" -body {
    magic::cellname create t_parent
    magic::load t_parent
    kirnoise::place t_top 0 0 gate
    set result [::kirnoise_tests::edge_ports t_top gate]
    foreach net {vdd vss} {
        lappend result $net [lsort [lmap port [kirnoise::port gate $net] {lindex $port 6}]]
    }
    set result
} -result {{a m3 left 1} {b m3 right 1} {clk m2 left 1} vdd {bottom left right top} vss {bottom left right top}}

# WITHOUT AN INVERTER

test tgate-no-inverter "without an inverter the complement clock is a port at the west edge" -body {
    good_tgate t_bare -inverter none -nets {clk a b clkb}
    magic::load t_parent
    kirnoise::place t_bare 0 30 bare
    list [::kirnoise_tests::edge_ports t_bare bare] [kirnoise::drc t_bare] \
        [lmap unit [dict get [kirnoise::describe t_bare] units] {dict get $unit gate}]
} -result {{{a m3 left 1} {b m3 right 1} {clk m2 left 1} {clkb m2 left 1}} 0 {clk clkb}}

test tgate-no-inverter-pins "without an inverter clkb is the last pin" -body {
    set files [kirnoise::write t_bare]
    set handle [open [lindex $files 2] r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    lindex $lines 1
} -result {.subckt t_bare vdd vss clk a b clkb}

# REFUSALS

test tgate-kit-nokit "the made-up kit nokit is refused and sky130 comes back" -body {
    set message [::kirnoise_tests::refusal {kirnoise::kit nokit}]
    kirnoise::kit sky130
    list [string match {*unknown kit "nokit"*} $message] [kirnoise::kit] [good_tgate t_after_nokit]
} -result {1 sky130 t_after_nokit}

foreach {case arguments pattern} {
    ln-off-grid      {-ln 0.5025}           {*ln = 0.5025 um is off the 0.005 um grid*}
    ln-short         {-ln 0.1}              {*ln = 0.1 um is below the minimum of 0.15 um*nfet_01v8_lvt*}
    lp-short         {-lp 0.3}              {*lp = 0.3 um is below the minimum of 0.35 um*pfet_01v8_lvt*}
    wn-text          {-wn abc}              {*wn = "abc" is not a number*}
    wp-finger        {-wp 0.6}              {*wp/nfp = 0.3 um is below the minimum of 0.42 um*}
    nfp-fraction     {-nfp 1.5}             {*nfp = "1.5" is not a whole number*}
    inverter-grid    {-inverter {lp 0.1525}} {*inverter.lp = 0.1525 um is off the 0.005 um grid*}
    inverter-key     {-inverter {width 2}}  {*inverter key width is unknown*}
    nmos-is-pmos     {-nmos pmos_lvt}       {*nmos = pmos_lvt is not an NMOS*}
    nets-two         {-nets {clk a}}        {*nets = {clk a} needs CLK A B*}
    nets-repeated    {-nets {clk a a}}      {*must all differ*}
} {
    test tgate-refuse-$case "a gate with $arguments is refused by name" -body {
        ::kirnoise_tests::refusal [list good_tgate t_refused {*}$arguments]
    } -match glob -result $pattern

    test tgate-clean-$case "a gate refused for $arguments leaves no cell" -body {
        ::kirnoise_tests::refused_cleanly t_clean [list good_tgate t_clean {*}$arguments]
    } -result refused
}

test tgate-refuse-no-nets "a gate without -nets is refused by name" -body {
    ::kirnoise_tests::refusal {kirnoise::tgate t_refused -wn 10 -ln 0.5 -nfn 2 -wp 25 -lp 0.35 -nfp 2}
} -match glob -result {*option -nets is required*}

test tgate-clean-no-nets "a gate refused for a missing -nets leaves no cell" -body {
    ::kirnoise_tests::refused_cleanly t_clean \
        {kirnoise::tgate t_clean -wn 10 -ln 0.5 -nfn 2 -wp 25 -lp 0.35 -nfp 2}
} -result refused

test tgate-refuse-taken "a gate whose ring name is taken is refused before drawing" -body {
    magic::cellname create t_taken_nmos_ring
    list [::kirnoise_tests::refusal {good_tgate t_taken}] \
        [::kirnoise_tests::refused_cleanly t_taken {good_tgate t_taken}]
} -match glob -result {{*cell t_taken_nmos_ring exists already*} refused}
