namespace import -force ::tcltest::*
kirnoise::kit sky130
set cases $::kirnoise_tests(cases)
set good [kirnoise::netlist read [file join $cases netlist_good.spice]]

test netlist-subcircuit "the subcircuit and its ports are read" -body {
    list [dict get $good subckt] [dict get $good ports]
} -result {small {vdd vss in out}}

test netlist-instances "every instance is read, in file order" -body {
    kirnoise::netlist instances $good
} -result {XM1 XM2 XR1 XC1}

test netlist-nmos "model, nets and numeric parameters of XM1" -body {
    set i [kirnoise::netlist instance $good XM1]
    list [dict get $i model] [dict get $i nets] \
        [kirnoise::netlist param $good XM1 W] [kirnoise::netlist param $good XM1 L] \
        [kirnoise::netlist param $good XM1 nf] [kirnoise::netlist param $good XM1 m]
} -result {sky130_fd_pr__nfet_01v8 {out in vss vss} 4 0.5 2 1}

test netlist-continuation "values on + lines belong to the instance above" -body {
    list [kirnoise::netlist param $good XM2 W] [kirnoise::netlist param $good XM2 mult] \
        [kirnoise::netlist param $good XM2 m]
} -result {8.4 2 2}

test netlist-expression "a quoted expression is not a number" -body {
    ::kirnoise_tests::refusal {kirnoise::netlist param $good XM1 ad}
} -match glob -result {*XM1 has ad = 'int((nf+1)/2) * W/nf * 0.29', an expression, not a number*}

test netlist-double-quoted "a double-quoted expression is kept as text" -body {
    dict get [kirnoise::netlist instance $good XM2] expressions ad
} -result {"'expression in double quotes'"}

test netlist-passives "resistor and MIM sizes" -body {
    list [kirnoise::netlist nets $good XR1] [kirnoise::netlist param $good XR1 L] \
        [kirnoise::netlist model $good XC1] [kirnoise::netlist param $good XC1 MF] \
        [kirnoise::netlist param $good XC1 W] [kirnoise::netlist param $good XC1 L]
} -result {{out mid vss} 3.5 sky130_fd_pr__cap_mim_m3_1 3 10 12.5}

test netlist-missing-parameter "a parameter the instance lacks is an error" -body {
    ::kirnoise_tests::refusal {kirnoise::netlist param $good XC1 nf}
} -match glob -result {*XC1 has no parameter nf*}

test netlist-missing-file "a missing file fails" -body {
    ::kirnoise_tests::refusal {kirnoise::netlist read [file join $cases no_such.spice]}
} -match glob -result {kirnoise::netlist: cannot read *no_such.spice}

test netlist-missing-instance "a missing instance fails" -body {
    ::kirnoise_tests::refusal {kirnoise::netlist instance $good XM9}
} -match glob -result {kirnoise::netlist: no instance XM9 in subcircuit small of *netlist_good.spice}

test netlist-garbled "a garbled parameter fails with its line" -body {
    ::kirnoise_tests::refusal {kirnoise::netlist read [file join $cases netlist_garbled.spice]}
} -match glob -result {*netlist_garbled.spice line 3: garbled parameter "W=" on XM1}

test netlist-unterminated-quote "an unterminated quote fails with its line" -body {
    ::kirnoise_tests::refusal {kirnoise::netlist read [file join $cases netlist_quote.spice]}
} -match glob -result {*netlist_quote.spice line 3: unterminated '}

test netlist-no-ends "a subcircuit without .ends fails" -body {
    ::kirnoise_tests::refusal {kirnoise::netlist read [file join $cases netlist_noends.spice]}
} -match glob -result {*subcircuit small has no .ends}

test netlist-wrong-subcircuit "asking for an absent subcircuit fails" -body {
    ::kirnoise_tests::refusal {kirnoise::netlist read [file join $cases netlist_good.spice] other}
} -match glob -result {*has no subcircuit other (found: small)}
