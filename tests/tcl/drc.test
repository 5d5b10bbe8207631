namespace import -force ::tcltest::*
kirnoise::kit sky130
kirnoise::configure -output [file join $::kirnoise_tests(scratch) drc]

# Magic's full-rule DRC count of each primitive as it is used: rows and the
# resistor inside their rings, since a row alone has no tap (LU.2).
test drc-mirror-nmos "NMOS mirror 1 8 14 in a ptap ring has no DRC error" -body {
    kirnoise::mirror d_nm -device nmos -w 4 -l 1 -nf 2 -ratio {1 8 14} \
        -drains {ibias tail out} -gate ibias -groups {XM8 XM5 XM7} -diode XM8
    kirnoise::guardring d_nm_ring -tap ptap -net vss -cell d_nm
    kirnoise::drc d_nm_ring
} -result 0

test drc-mirror-pmos "PMOS rows in an ntap ring over one nwell have no DRC error" -body {
    kirnoise::mirror d_pl -device pmos -w 6 -l 1 -nf 2 -ratio {2 2} \
        -drains {d1 o1} -gate d1 -groups {XM3 XM4} -diode XM3
    kirnoise::mirror d_p6 -device pmos -w 6 -l 1 -nf 2 -ratio {7} \
        -drains {out} -gate o1 -groups {XM6}
    kirnoise::stack d_prows -cells {d_pl d_p6}
    kirnoise::guardring d_prows_ring -tap ntap -net vdd -cell d_prows
    kirnoise::drc d_prows_ring
} -result 0

# A bare row has no tap, so the two tap rules fail there and nothing else;
# a notch between the units' own wells would add nwell.2a (R23).
test drc-row-one-well "a bare PMOS row lies in one well, so only the tap rules fail" -body {
    kirnoise::mirror d_bare -device pmos -w 6 -l 1 -nf 2 -ratio {2 2} \
        -drains {d1 o1} -gate d1 -groups {XM3 XM4} -diode XM3
    set rules {}
    foreach {why boxes} [kirnoise::drc d_bare -why] {
        regexp {\(([^()]+)\)$} $why -> rule
        lappend rules $rule
    }
    lsort $rules
} -result {LU.3 nwell.4}

test drc-mirror-short "a mirror of minimum length and width has no DRC error" -body {
    kirnoise::mirror d_short -device nmos -w 0.42 -l 0.15 -nf 1 -ratio {2 4} \
        -drains {a b} -gate g
    kirnoise::guardring d_short_ring -tap ptap -net vss -cell d_short
    kirnoise::drc d_short_ring
} -result 0

test drc-pair "ABBA pair in a ptap ring has no DRC error" -body {
    kirnoise::pair d_pair -device nmos -w 8 -l 2 -nf 4 -units 2 \
        -gates {inn inp} -drains {d1 o1} -source tail -groups {XM1 XM2}
    kirnoise::guardring d_pair_ring -tap ptap -net vss -cell d_pair
    kirnoise::drc d_pair_ring
} -result 0

test drc-pair-four-small "a pair of four small units a side, tracks below the diffusion, has no DRC error" -body {
    kirnoise::pair d_pair4 -device nmos -w 2 -l 0.5 -nf 2 -units 4 \
        -gates {inn inp} -drains {d1 o1} -source tail -groups {XM1 XM2}
    kirnoise::guardring d_pair4_ring -tap ptap -net vss -cell d_pair4
    kirnoise::drc d_pair4_ring
} -result 0

test drc-guardring-box "a guard ring around a box has no DRC error" -body {
    kirnoise::guardring d_box -tap ptap -net vss -box {0 0 5 3} -rows 2
    kirnoise::drc d_box
} -result 0

test drc-mim "a 2 by 3 MIM array has no DRC error" -body {
    kirnoise::mimarray d_mim -w 10 -l 10 -units 6 -columns 3 -top z -bottom out
    kirnoise::drc d_mim
} -result 0

test drc-resistor "a high_po resistor in a ptap ring has no DRC error" -body {
    kirnoise::resistor d_res -device res_high_po_1p41 -l 4.5 -ends {o1 z}
    kirnoise::guardring d_res_ring -tap ptap -net vss -cell d_res -clearance 0.5
    kirnoise::drc d_res_ring
} -result 0

test drc-resistorchain "an xhigh_po chain of four in a ptap ring has no DRC error" -body {
    kirnoise::resistorchain d_chain -device res_xhigh_po_0p35 -l 2.5 -nets {ibias rb1 rb2 rb3 sink_gate}
    kirnoise::guardring d_chain_ring -tap ptap -net vss -cell d_chain -clearance 0.5
    kirnoise::drc d_chain_ring
} -result 0

test drc-mim-bar-bottom "a MIM array of three with its bar below has no DRC error" -body {
    kirnoise::mimarray d_mim_below -w 10 -l 10 -units 3 -columns 2 -top z -bottom out -bar bottom
    kirnoise::drc d_mim_below
} -result 0

test drc-counts-errors "the count sees an error that is drawn on purpose" -body {
    kirnoise::guardring d_bad -tap ptap -net vss -box {0 0 2 2}
    magic::load d_bad
    magic::box values 0 0 20i 20i
    magic::paint metal1
    magic::load d_box
    expr {[kirnoise::drc d_bad] > 0}
} -result 1
