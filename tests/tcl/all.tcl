# TCL TEST RUNNER

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]

proc finish {code} {
    flush stdout
    exit $code
}

if {[catch {
    package require tcltest 2.5
    lappend auto_path [file join $root lib]
    package require kirnoise
} message]} {
    puts "tests/tcl: cannot load kirnoise: $message"
    finish 2
}

# FAILURES BY NAME
#
# tcltest counts failures but does not name them to the caller, so every
# test is run through a wrapper that notes its name when the count grows.
set failed {}
rename ::tcltest::test ::tcltest::test_counted
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test_counted $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failed $name
    }
}

# SET-UP SHARED BY THE TEST FILES
set scratch [file join $root build tests tcl]
file delete -force $scratch
file mkdir $scratch
set ::kirnoise_tests(root) $root
set ::kirnoise_tests(cases) [file join $root tests cases]
set ::kirnoise_tests(scratch) $scratch

source [file join $here support.tcl]

::tcltest::configure -verbose {error} -testdir $here
set code 0
if {[catch {
    foreach file [lsort [glob -directory $here *.test]] {
        puts "== [file tail $file]"
        source $file
    }
} message]} {
    puts "tests/tcl: a test file did not run to its end: $message"
    puts $::errorInfo
    set code 2
}
set total $::tcltest::numTests(Total)
set passed $::tcltest::numTests(Passed)
::tcltest::cleanupTests 1

# LISTED MISSES
set misses {}
set listing [file join $here misses.txt]
if {[file exists $listing]} {
    set handle [open $listing r]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        lappend misses [lindex $line 0]
    }
    close $handle
}
puts "tests/tcl: $total run, $passed passed, [llength $failed] failed"
foreach name $failed {
    if {$name in $misses} {
        puts "tests/tcl: listed miss $name failed"
    } else {
        puts "tests/tcl: FAILED $name"
        set code 1
    }
}
foreach name $misses {
    if {$name ni $failed} {
        puts "tests/tcl: listed miss $name did not fail this time"
    }
}
if {$total == 0} {
    puts "tests/tcl: no test ran"
    set code 2
}
finish $code
