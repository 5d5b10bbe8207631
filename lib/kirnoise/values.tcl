# ARGUMENTS AND VALUES
#
# A primitive checks every argument before it creates any cell, so a refused
# call leaves the layout as it was.

proc kirnoise::options {owner arguments defaults required} {
    if {[llength $arguments] % 2 != 0} {
        error "$owner: options come in pairs (-name value), got \"$arguments\""
    }
    set result [dict create]
    foreach {key value} $defaults {
        dict set result $key $value
    }
    foreach {key value} $arguments {
        if {![string match -* $key]} {
            error "$owner: expected an option such as -[lindex $defaults 0], got \"$key\""
        }
        set name [string range $key 1 end]
        if {![dict exists $defaults $name] && $name ni $required} {
            set known [lsort [concat [dict keys $defaults] $required]]
            error "$owner: unknown option -$name (known: -[join $known {, -}])"
        }
        dict set result $name $value
    }
    foreach name $required {
        if {![dict exists $result $name]} {
            error "$owner: option -$name is required"
        }
    }
    return $result
}

proc kirnoise::number {owner name value} {
    if {![string is double -strict $value]} {
        error "$owner: $name = \"$value\" is not a number"
    }
    return $value
}

# Microns in, internal grid steps out.
proc kirnoise::length {owner name value {minimum {}} {maximum {}} {what {}}} {
    number $owner $name $value
    set grid [rule grid]
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$owner: $name = $value um is off the $grid um grid"
    }
    set suffix [expr {$what eq {} ? {} : " for $what"}]
    if {$value <= 0} {
        error "$owner: $name = $value um must be positive"
    }
    if {$minimum ne {} && $value < $minimum - 1e-9} {
        error "$owner: $name = $value um is below the minimum of $minimum um$suffix"
    }
    if {$maximum ne {} && $value > $maximum + 1e-9} {
        error "$owner: $name = $value um is above the maximum of $maximum um$suffix"
    }
    return [expr {int(round($steps))}]
}

proc kirnoise::whole {owner name value {minimum 1}} {
    if {![string is integer -strict $value]} {
        error "$owner: $name = \"$value\" is not a whole number"
    }
    if {$value < $minimum} {
        error "$owner: $name = $value is below the minimum of $minimum"
    }
    return [expr {int($value)}]
}

proc kirnoise::netname {owner name value} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
        error "$owner: $name = \"$value\" is not a net name"
    }
    return $value
}

proc kirnoise::cellfree {owner name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "$owner: cell name \"$name\" is not a plain name"
    }
    if {[::magic::cellname list exists $name] ne "0"} {
        error "$owner: cell $name exists already"
    }
}

proc kirnoise::um {steps} {
    return [expr {$steps * [rule grid]}]
}

proc kirnoise::steps {microns} {
    return [expr {int(round($microns / [rule grid]))}]
}
