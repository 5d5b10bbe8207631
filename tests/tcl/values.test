namespace import -force ::tcltest::*
kirnoise::kit sky130
kirnoise::configure -output [file join $::kirnoise_tests(scratch) values]

# A mirror that is accepted, changed one argument at a time below.
proc good_mirror {name args} {
    set base {-device nmos -w 2 -l 0.5 -nf 1 -ratio {1 4} -drains {a b} -gate g}
    return [kirnoise::mirror $name {*}[dict merge $base $args]]
}

test values-accepted "the base mirror is accepted" -body {
    good_mirror v_base
} -result v_base

test values-length-off-grid "a length off the 5 nm grid is refused by name" -body {
    ::kirnoise_tests::refusal {good_mirror v_grid -l 0.502}
} -match glob -result {kirnoise::mirror: l = 0.502 um is off the 0.005 um grid}

test values-width-off-grid "a width off the grid is refused by name" -body {
    ::kirnoise_tests::refusal {good_mirror v_wgrid -w 2.0025}
} -match glob -result {kirnoise::mirror: w = 2.0025 um is off the 0.005 um grid}

test values-finger-off-grid "a finger width off the grid is refused by name" -body {
    ::kirnoise_tests::refusal {good_mirror v_fgrid -w 2.005 -nf 2}
} -match glob -result {*w/nf = 1.0025 um is off the 0.005 um grid}

test values-under-minimum "L just under the kit minimum is refused by name" -body {
    ::kirnoise_tests::refusal {good_mirror v_min -l 0.145}
} -result {kirnoise::mirror: l = 0.145 um is below the minimum of 0.15 um for sky130_fd_pr__nfet_01v8}

test values-at-minimum "L at the kit minimum is accepted" -body {
    good_mirror v_atmin -l 0.15
} -result v_atmin

test values-short-multifinger "nf above 1 under the one-side gate length is refused" -body {
    ::kirnoise_tests::refusal {good_mirror v_short -l 0.25 -nf 2 -w 1}
} -match glob -result {kirnoise::mirror: l = 0.25 um with nf = 2: below 0.26 um the kit generator*}

test values-short-multifinger-limit "nf 2 at the one-side gate length is accepted" -body {
    good_mirror v_short_ok -l 0.26 -nf 2 -w 1
} -result v_short_ok

test values-width-under-minimum "a finger width under the kit minimum is refused by name" -body {
    ::kirnoise_tests::refusal {good_mirror v_wmin -w 0.8 -nf 2}
} -result {kirnoise::mirror: w/nf = 0.4 um is below the minimum of 0.42 um for sky130_fd_pr__nfet_01v8}

test values-not-a-number "a non-numeric length is refused by name" -body {
    ::kirnoise_tests::refusal {good_mirror v_nan -l half}
} -result {kirnoise::mirror: l = "half" is not a number}

test values-not-whole "a fractional finger count is refused by name" -body {
    ::kirnoise_tests::refusal {good_mirror v_nf -nf 1.5}
} -result {kirnoise::mirror: nf = "1.5" is not a whole number}

test values-mim-over-maximum "a MIM side just over the kit maximum is refused" -body {
    ::kirnoise_tests::refusal {kirnoise::mimarray v_mim -w 30.005 -l 10 -units 1 -top t -bottom b}
} -result {kirnoise::mimarray: w = 30.005 um is above the maximum of 30.0 um for sky130_fd_pr__cap_mim_m3_1}

test values-unknown-option "an unknown option is refused" -body {
    ::kirnoise_tests::refusal {good_mirror v_opt -width 2}
} -match glob -result {kirnoise::mirror: unknown option -width*}

# NO HALF-WRITTEN CELL
foreach {case arguments} {
    grid      {-l 0.502}
    minimum   {-l 0.145}
    nan       {-l half}
    whole     {-nf 1.5}
    ratio     {-ratio {1 3}}
    onefinger {-ratio {1 1} -drains {a b}}
    drains    {-drains {a}}
} {
    test values-clean-$case "a refused call ($case) leaves no cell" -body {
        ::kirnoise_tests::refused_cleanly v_clean_$case [list good_mirror v_clean_$case {*}$arguments]
    } -result refused
}

test values-clean-after-creation "an error after cells were made deletes them" -body {
    set before [::kirnoise_tests::cells]
    catch {
        kirnoise::build v_late {
            kirnoise::unit nmos w 0.75 l 0.35 nf 3
            error "planted failure"
        }
    } message
    list $message [expr {[::kirnoise_tests::cells] eq $before}]
} -result {{planted failure} 1}
