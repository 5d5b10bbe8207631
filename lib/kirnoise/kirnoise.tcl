# kirnoise analog layout primitives, loaded inside Magic's Tcl interpreter

namespace eval kirnoise {
    variable version 0.1
    variable here [file dirname [file normalize [info script]]]
    variable tables [dict create]
    variable table {}
    variable kitname {}
    variable output {}
    variable described
    variable placed
    array set described {}
    array set placed {}
}

foreach part {kits values geometry units arrange rows guardring passives switches netlist views} {
    source [file join $kirnoise::here $part.tcl]
}
unset part

package provide kirnoise $kirnoise::version
