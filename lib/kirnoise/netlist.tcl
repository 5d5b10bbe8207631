# NETLIST READER
#
#   set nl [kirnoise::netlist read build/ota/sky130/kirnoise_ota.spice]
#   kirnoise::netlist param $nl XM1 W
#
# Reads the subcircuits of a SPICE netlist as xschem writes them: element
# lines with + continuations, key=value parameters. A quoted or braced value
# is an expression and is kept as text, never as a number.

proc kirnoise::netlist {command args} {
    switch -- $command {
        read {
            if {[llength $args] < 1 || [llength $args] > 2} {
                error "kirnoise::netlist read FILE ?SUBCIRCUIT?"
            }
            return [netlist_read {*}$args]
        }
        instance {
            if {[llength $args] != 2} {
                error "kirnoise::netlist instance NETLIST NAME"
            }
            return [netlist_instance {*}$args]
        }
        param {
            if {[llength $args] != 3} {
                error "kirnoise::netlist param NETLIST NAME KEY"
            }
            return [netlist_param {*}$args]
        }
        model {
            return [dict get [netlist_instance {*}$args] model]
        }
        nets {
            return [dict get [netlist_instance {*}$args] nets]
        }
        instances {
            return [dict keys [dict get [lindex $args 0] instances]]
        }
        default {
            error "kirnoise::netlist: unknown command \"$command\" (read, instance, param, model, nets, instances)"
        }
    }
}

proc kirnoise::netlist_read {path {wanted {}}} {
    if {![file readable $path]} {
        error "kirnoise::netlist: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # Logical lines with their first physical line number
    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "kirnoise::netlist: $path line $number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    set subcircuits [dict create]
    set current {}
    foreach entry $lines {
        lassign $entry number line
        set tokens [netlist_tokens $path $number $line]
        set head [string tolower [lindex $tokens 0]]
        if {$head eq ".subckt"} {
            if {$current ne {}} {
                error "kirnoise::netlist: $path line $number: .subckt inside subcircuit $current"
            }
            if {[llength $tokens] < 2} {
                error "kirnoise::netlist: $path line $number: .subckt has no name"
            }
            set current [lindex $tokens 1]
            set ports {}
            foreach token [lrange $tokens 2 end] {
                if {[string first = $token] < 0} {
                    lappend ports $token
                }
            }
            dict set subcircuits $current [dict create ports $ports instances [dict create] line $number]
            continue
        }
        if {$head eq ".ends"} {
            if {$current eq {}} {
                error "kirnoise::netlist: $path line $number: .ends with no .subckt"
            }
            set current {}
            continue
        }
        if {[string index $head 0] eq "."} {
            continue
        }
        if {$current eq {}} {
            continue
        }
        set instance [netlist_element $path $number $tokens]
        set name [lindex $tokens 0]
        if {[dict exists $subcircuits $current instances $name]} {
            error "kirnoise::netlist: $path line $number: instance $name appears twice"
        }
        dict set subcircuits $current instances $name $instance
    }
    if {$current ne {}} {
        error "kirnoise::netlist: $path: subcircuit $current has no .ends"
    }
    if {[dict size $subcircuits] == 0} {
        error "kirnoise::netlist: $path holds no .subckt"
    }
    if {$wanted eq {}} {
        set wanted [lindex [dict keys $subcircuits] 0]
    }
    if {![dict exists $subcircuits $wanted]} {
        error "kirnoise::netlist: $path has no subcircuit $wanted (found: [join [dict keys $subcircuits] {, }])"
    }
    set chosen [dict get $subcircuits $wanted]
    return [dict create file $path subckt $wanted ports [dict get $chosen ports] \
                instances [dict get $chosen instances]]
}

# Split on blanks outside quotes and braces.
proc kirnoise::netlist_tokens {path number line} {
    set tokens {}
    set token {}
    set quote {}
    set depth 0
    foreach char [split $line {}] {
        if {$quote ne {}} {
            append token $char
            if {$char eq $quote} {
                set quote {}
            }
            continue
        }
        if {$depth > 0} {
            append token $char
            if {$char eq "\{"} {incr depth}
            if {$char eq "\}"} {incr depth -1}
            continue
        }
        switch -- $char {
            "'" - "\"" {
                set quote $char
                append token $char
            }
            "\{" {
                incr depth
                append token $char
            }
            "\}" {
                error "kirnoise::netlist: $path line $number: unbalanced \}"
            }
            " " - "\t" {
                if {$token ne {}} {
                    lappend tokens $token
                    set token {}
                }
            }
            default {
                append token $char
            }
        }
    }
    if {$quote ne {}} {
        error "kirnoise::netlist: $path line $number: unterminated $quote"
    }
    if {$depth > 0} {
        error "kirnoise::netlist: $path line $number: unbalanced \{"
    }
    if {$token ne {}} {
        lappend tokens $token
    }

    # Blanks around = join key and value again
    set joined {}
    set count [llength $tokens]
    for {set i 0} {$i < $count} {incr i} {
        set t [lindex $tokens $i]
        if {$t eq "=" && [llength $joined] && $i + 1 < $count} {
            lset joined end "[lindex $joined end]=[lindex $tokens [incr i]]"
        } elseif {[string index $t end] eq "=" && [string length $t] > 1 && $i + 1 < $count
                  && [string first = [lindex $tokens [expr {$i + 1}]]] < 0} {
            lappend joined "$t[lindex $tokens [incr i]]"
        } elseif {[string index $t 0] eq "=" && [llength $joined] && [string length $t] > 1} {
            lset joined end "[lindex $joined end]$t"
        } else {
            lappend joined $t
        }
    }
    return $joined
}

proc kirnoise::netlist_element {path number tokens} {
    set name [lindex $tokens 0]
    if {![regexp {^[A-Za-z][A-Za-z0-9_.\[\]:<>-]*$} $name]} {
        error "kirnoise::netlist: $path line $number: \"$name\" is not an instance name"
    }
    set positional {}
    set parameters [dict create]
    set expressions [dict create]
    foreach token [lrange $tokens 1 end] {
        set at [string first = $token]
        if {$at < 0} {
            if {[dict size $parameters] || [dict size $expressions]} {
                error "kirnoise::netlist: $path line $number: \"$token\" after the parameters of $name"
            }
            lappend positional $token
            continue
        }
        set key [string range $token 0 [expr {$at - 1}]]
        set value [string range $token [expr {$at + 1}] end]
        if {$key eq {} || $value eq {} || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $key]} {
            error "kirnoise::netlist: $path line $number: garbled parameter \"$token\" on $name"
        }
        set first [string index $value 0]
        if {$first in {' \" \{}} {
            dict set expressions $key $value
            continue
        }
        set numeric [spice_number $value]
        if {$numeric eq {}} {
            dict set expressions $key $value
        } else {
            dict set parameters $key $numeric
        }
    }
    set kind [string tolower [string index $name 0]]
    switch -- $kind {
        x {
            if {[llength $positional] < 2} {
                error "kirnoise::netlist: $path line $number: $name needs nets and a subcircuit or model name"
            }
            set nets [lrange $positional 0 end-1]
            set model [lindex $positional end]
        }
        m {
            if {[llength $positional] != 5} {
                error "kirnoise::netlist: $path line $number: $name needs four nets and a model"
            }
            set nets [lrange $positional 0 3]
            set model [lindex $positional 4]
        }
        default {
            if {[llength $positional] < 2} {
                error "kirnoise::netlist: $path line $number: $name needs two nets"
            }
            set nets [lrange $positional 0 1]
            set model {}
            foreach extra [lrange $positional 2 end] {
                set numeric [spice_number $extra]
                if {$numeric ne {}} {
                    dict set parameters value $numeric
                } else {
                    set model $extra
                }
            }
        }
    }
    foreach net $nets {
        if {![regexp {^[A-Za-z0-9_.\[\]:<>#!/-]+$} $net]} {
            error "kirnoise::netlist: $path line $number: \"$net\" is not a net name on $name"
        }
    }
    return [dict create model $model nets $nets params $parameters expressions $expressions line $number]
}

# A SPICE number with an optional scale suffix, or {} for anything else.
proc kirnoise::spice_number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[fpnumkgt])?$} \
            $text -> mantissa suffix]} {
        return {}
    }
    set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12 mil 25.4e-6]
    set suffix [string tolower $suffix]
    if {$suffix eq {}} {
        return [expr {$mantissa + 0}]
    }
    return [expr {$mantissa * [dict get $scale $suffix]}]
}

proc kirnoise::netlist_instance {netlist name} {
    if {![dict exists $netlist instances $name]} {
        error "kirnoise::netlist: no instance $name in subcircuit [dict get $netlist subckt] of [dict get $netlist file]"
    }
    return [dict get $netlist instances $name]
}

proc kirnoise::netlist_param {netlist name key} {
    set instance [netlist_instance $netlist $name]
    foreach candidate [list $key [string tolower $key] [string toupper $key]] {
        if {[dict exists $instance params $candidate]} {
            return [dict get $instance params $candidate]
        }
    }
    if {[dict exists $instance expressions $key]} {
        error "kirnoise::netlist: $name has $key = [dict get $instance expressions $key], an expression, not a number ([dict get $netlist file] line [dict get $instance line])"
    }
    error "kirnoise::netlist: $name has no parameter $key ([dict get $netlist file] line [dict get $instance line])"
}
