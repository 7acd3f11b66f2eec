package require tcltest 2.5
namespace import tcltest::*

namespace eval unit_sw_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root bench measure unit_sw.tcl]
    variable cases [file join $root tests cases]
}

# Runs the measure on one case; returns the exit status and everything it printed.
proc unit_sw_test::run {name} {
    variable script
    variable cases
    set status [catch {exec [info nameofexecutable] $script [file join $cases $name] 2>@1} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] end]
    }
    return [list $status $output]
}

proc unit_sw_test::figures {name} {
    lassign [unit_sw_test::run $name] status output
    if {$status} {
        error "unit_sw exited with $status: $output"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    set result {}
    foreach figure {delay_on_ns delay_off_ns delay_ns cross_on_v cross_off_v cross_v s_step_mv} {
        lappend result [dict get $figures $figure]
    }
    return $result
}

# KNOWN ANSWERS
test unit_sw-known-1 {slower turn-off, higher turn-on crossing, S moves most at the first turn-off} -body {
    unit_sw_test::figures unit_sw_known.dat
} -result {0.6500 0.8000 0.8000 0.3000 0.1200 0.3000 25.00}

test unit_sw-known-2 {the worse edge of each figure at the other place and in the other direction} -body {
    unit_sw_test::figures unit_sw_reversed.dat
} -result {0.9000 0.6000 0.9000 0.1800 0.2600 0.2600 35.00}

# FAULTS OF THE CELL
test unit_sw-stuck-1 {a cell that does not turn off fails} -body {
    unit_sw_test::run unit_sw_stuck.dat
} -match glob -result {1 {*cross 0 times after the edge at 130.000 ns*}}

test unit_sw-swapped-1 {a unit that reaches the output the gates do not select fails} -body {
    unit_sw_test::run unit_sw_swapped.dat
} -match glob -result {1 {*flows to OUTP while GP is above GN*}}

test unit_sw-glitch-1 {gates that cross where the cell holds its state fail} -body {
    unit_sw_test::run unit_sw_glitch.dat
} -match glob -result {1 {*cross 2 times after the edge at 30.000 ns*}}

# BROKEN RECORDS
test unit_sw-clock-1 {a clock that never falls fails} -body {
    unit_sw_test::run unit_sw_no_clock.dat
} -match glob -result {1 {*CLKL does not switch*}}

test unit_sw-truncated-1 {a record that ends before the cell turns off fails} -body {
    unit_sw_test::run unit_sw_truncated.dat
} -match glob -result {1 {*no turn-off edge*}}

test unit_sw-missing-1 {a missing gate column fails} -body {
    unit_sw_test::run unit_sw_no_gn.dat
} -match glob -result {1 {*no column gn*}}

test unit_sw-garbled-1 {a word in a field fails} -body {
    unit_sw_test::run unit_sw_garbled.dat
} -match glob -result {1 {*not a number: oops*}}

test unit_sw-absent-1 {no record fails} -body {
    unit_sw_test::run unit_sw_absent.dat
} -match glob -result {1 {*cannot read*}}

cleanupTests
