namespace import -force ::tcltest::*

test kit-nokit "an unknown kit is refused with the known kits listed" -body {
    ::kirnoise_tests::refusal {kirnoise::kit nokit}
} -match glob -result {*unknown kit "nokit"*known kits: sky130*}

test kit-sky130 "the SKY130 table is selected" -body {
    kirnoise::kit sky130
    list [kirnoise::kit] [kirnoise::rule devices nmos model] [kirnoise::rule devices pmos tap]
} -result {sky130 sky130_fd_pr__nfet_01v8 ntap}

test kit-nokit-keeps-selection "a refused kit leaves the selected kit in place" -body {
    kirnoise::kit sky130
    catch {kirnoise::kit nokit}
    kirnoise::kit
} -result sky130

test kit-missing-entry "a missing table entry is an error naming it" -body {
    kirnoise::kit sky130
    ::kirnoise_tests::refusal {kirnoise::rule spacing nothing_such}
} -match glob -result {*no entry "spacing nothing_such"*}
