# KIT TABLES
#
# Every length is in microns. Primitive code reads layers, devices and
# spacings only through kirnoise::rule, so a second kit is one more table.

dict set kirnoise::tables sky130 {
    grid 0.005
    magicrc sky130A.magicrc
    drc_style drc(full)

    # Below one_side_gate the generator puts a multi-finger unit's gate
    # contacts on both sides, and a row needs them all on one side.
    devices {
        nmos {
            model sky130_fd_pr__nfet_01v8
            generator sky130::sky130_fd_pr__nfet_01v8
            class mos
            lmin 0.15
            wmin 0.42
            tap ptap
            rail vss
            well {}
            options {guard 0 topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100}
            shapes {diffusion {ndiff ndiffc nmos} metal {metal1 viali}}
            one_side_gate 0.26
        }
        pmos {
            model sky130_fd_pr__pfet_01v8
            generator sky130::sky130_fd_pr__pfet_01v8
            class mos
            lmin 0.15
            wmin 0.42
            tap ntap
            rail vdd
            well nwell
            options {guard 0 topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100}
            shapes {diffusion {pdiff pdiffc pmos} metal {metal1 viali}}
            one_side_gate 0.26
        }
        nmos_lvt {
            model sky130_fd_pr__nfet_01v8_lvt
            generator sky130::sky130_fd_pr__nfet_01v8_lvt
            class mos
            lmin 0.15
            wmin 0.42
            tap ptap
            rail vss
            well {}
            options {guard 0 topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100}
            shapes {diffusion {ndiff ndiffc nmoslvt} metal {metal1 viali}}
            one_side_gate 0.26
        }
        pmos_lvt {
            model sky130_fd_pr__pfet_01v8_lvt
            generator sky130::sky130_fd_pr__pfet_01v8_lvt
            class mos
            lmin 0.35
            wmin 0.42
            tap ntap
            rail vdd
            well nwell
            options {guard 0 topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100}
            shapes {diffusion {pdiff pdiffc pmoslvt} metal {metal1 viali}}
            one_side_gate 0.26
        }
        mim {
            model sky130_fd_pr__cap_mim_m3_1
            generator sky130::sky130_fd_pr__cap_mim_m3_1
            class mim
            lmin 2.0
            wmin 2.0
            lmax 30.0
            wmax 30.0
            bottom m3
            top m4
            options {guard 0 nx 1 ny 1 dummy 0 square 0}
            shapes {bottom {metal3 via3} dielectric {mimcap mimcapcontact} top {metal4}}
        }
    }

    taps {
        ptap {diffusion psd contact psc well {} rail vss}
        ntap {diffusion nsd contact nsc well nwell rail vdd}
    }

    layers {li locali m1 metal1 m2 metal2 m3 metal3 m4 metal4 m5 metal5}
    stack {li m1 m2 m3 m4 m5}
    contact {li psc}

    metals {
        li {width 0.17 spacing 0.17 area 0.0561}
        m1 {width 0.14 spacing 0.14 area 0.083}
        m2 {width 0.14 spacing 0.14 area 0.0676}
        m3 {width 0.30 spacing 0.30 area 0.24}
        m4 {width 0.30 spacing 0.30 area 0.24}
        m5 {width 1.60 spacing 1.60 area 4.0}
    }

    # A via is painted as its enclosed area. 'along' is the extra metal that
    # the kit asks for in one direction only.
    vias {
        li,m1 {type mcon size 0.17 lower {around 0.0 along 0.08} upper {around 0.03 along 0.06}}
        m1,m2 {type via1 size 0.26 lower {around 0.0 along 0.03} upper {around 0.0 along 0.03}}
        m2,m3 {type via2 size 0.28 lower {around 0.0 along 0.045} upper {around 0.025 along 0.025}}
        m3,m4 {type via3 size 0.32 lower {around 0.0 along 0.03} upper {around 0.005 along 0.005}}
        m4,m5 {type via4 size 1.18 lower {around 0.0 along 0.0} upper {around 0.12 along 0.12}}
    }

    spacing {
        unit_gap 0.30
        track_width 0.28
        track_gap 0.14
        ring_clearance 0.40
        ring_diffusion 0.29
        ring_contact 0.17
        ring_contact_space 0.215
        ring_row_pitch 0.36
        ring_metal 0.29
        well_enclosure 0.18
        mim_gap 0.50
        mim_strap_gap 0.40
        mim_unrelated_m3 1.34
        res_diffusion 0.48
    }
}

# Poly resistors, one entry for each of the kit's body widths. The gap
# between units is the generator's own res_spacing for its nx arrays.
foreach {kind body} {high_po ppolyres xhigh_po xpolyres} {
    foreach {name width} {0p35 0.35 0p69 0.69 1p41 1.41 2p85 2.85 5p73 5.73} {
        dict set kirnoise::tables sky130 devices res_${kind}_$name [dict create \
            model sky130_fd_pr__res_${kind}_$name \
            generator sky130::sky130_fd_pr__res_${kind}_$name \
            class resistor \
            width $width \
            lmin 0.5 \
            gap 0.48 \
            terminal m1 \
            options {guard 0 nx 1 snake 0 full_metal 1 vias 1} \
            shapes [list body [list $body xpolycontact] metal {metal1 viali}]]
    }
}
unset kind body name width

# KIT SELECTION

proc kirnoise::kits {} {
    variable tables
    return [lsort [dict keys $tables]]
}

proc kirnoise::kit {args} {
    variable tables
    variable table
    variable kitname
    if {[llength $args] == 0} {
        if {$kitname eq {}} {
            error "kirnoise::kit: no kit is selected (known kits: [join [kits] {, }])"
        }
        return $kitname
    }
    if {[llength $args] != 1} {
        error "kirnoise::kit: usage kirnoise::kit NAME"
    }
    set name [lindex $args 0]
    if {![dict exists $tables $name]} {
        error "kirnoise::kit: unknown kit \"$name\" (known kits: [join [kits] {, }])"
    }
    set candidate [dict get $tables $name]
    set generator [dict get $candidate devices nmos generator]
    if {[info commands ::${generator}_draw] eq {}} {
        error "kirnoise::kit: kit $name needs Magic started with its rc file\
               ([dict get $candidate magicrc]); ${generator}_draw is not loaded"
    }
    if {![catch {magic::i2u 1} step] && abs($step - [dict get $candidate grid]) > 1e-9} {
        error "kirnoise::kit: Magic's internal grid is $step um, kit $name needs\
               [dict get $candidate grid] um"
    }
    set table $candidate
    set kitname $name
    return $name
}

# Look up a value of the selected kit, for example rule spacing unit_gap.
proc kirnoise::rule {args} {
    variable table
    if {$table eq {}} {
        kit
    }
    if {![dict exists $table {*}$args]} {
        error "kirnoise: kit [kit] has no entry \"[join $args { }]\""
    }
    return [dict get $table {*}$args]
}

proc kirnoise::layer {metal} {
    return [rule layers $metal]
}

proc kirnoise::device {role} {
    if {![dict exists [rule devices] $role]} {
        error "kirnoise: kit [kit] has no device \"$role\" (known: [join [dict keys [rule devices]] {, }])"
    }
    return [rule devices $role]
}

# The kit role of a model name from a netlist, for example
# sky130_fd_pr__res_high_po_1p41 gives res_high_po_1p41.
proc kirnoise::role_of {model} {
    dict for {role spec} [rule devices] {
        if {[dict get $spec model] eq $model} {
            return $role
        }
    }
    error "kirnoise: model $model is not a device of kit [kit]"
}
