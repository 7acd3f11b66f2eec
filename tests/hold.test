package require tcltest 2.5
namespace import tcltest::*

namespace eval hold_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root bench measure hold.tcl]
    variable cases [file join $root tests cases]
}

# Runs the script on a run folder holding one case as hold.txt, or on an empty folder when the
# case is {}, and returns the exit status and everything it printed.
proc hold_test::run {name} {
    variable script
    variable cases
    set folder [makeDirectory hold_run]
    file delete -force [file join $folder hold.txt]
    if {$name ne {}} {
        file copy [file join $cases $name] [file join $folder hold.txt]
    }
    set status [catch {exec [info nameofexecutable] $script $folder 2>@1} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] end]
    }
    removeDirectory hold_run
    return [list $status $output]
}

proc hold_test::figure {output} {
    if {![regexp -line {^hold_ns = (\S+)$} $output -> value]} {
        error "no hold_ns in: $output"
    }
    return $value
}

proc hold_test::near {value expected} {
    expr {abs($value - $expected) <= 0.005}
}

# KNOWN ANSWERS
# CLK crosses 0.9 V at 1.1 ns in every case.
test hold-1.1 {ct1 rises first, at 3.1 ns: 1.6 ns from the latch clock, not 2.0 from CLK} -body {
    lassign [hold_test::run hold_known.txt] status output
    list $status [hold_test::near [hold_test::figure $output] 1.6]
} -result {0 1}

test hold-1.2 {ct2, the later column, falls first at 2.9 ns and sets the margin} -body {
    lassign [hold_test::run hold_falling_first.txt] status output
    list $status [hold_test::near [hold_test::figure $output] 1.4]
} -result {0 1}

test hold-1.3 {a line that moves 0.4 ns before the latch clock rises gives -0.4 ns} -body {
    lassign [hold_test::run hold_early_data.txt] status output
    list $status [hold_test::near [hold_test::figure $output] -0.4]
} -result {0 1}

test hold-1.4 {a latch clock that overshoots to 2.4 V on a slow edge is read at half of CLK's 1.8 V} -body {
    lassign [hold_test::run hold_overshoot.txt] status output
    list $status [hold_test::near [hold_test::figure $output] 1.475]
} -result {0 1}

# THE WORST OF TWO RISES, BOTH ORDERS
test hold-2.1 {1.2 ns after the first rise and 1.6 ns after the second} -body {
    lassign [hold_test::run hold_first_worse.txt] status output
    list $status [hold_test::near [hold_test::figure $output] 1.2]
} -result {0 1}

test hold-2.2 {1.6 ns after the first rise and 1.2 ns after the second} -body {
    lassign [hold_test::run hold_second_worse.txt] status output
    list $status [hold_test::near [hold_test::figure $output] 1.2]
} -result {0 1}

# INPUTS THAT MUST FAIL
test hold-3.1 {a line that never moves} -body {
    lassign [hold_test::run hold_stuck_line.txt] status output
    list $status [string match "*rt7 does not change*" $output] [string match "*hold_ns*" $output]
} -result {1 1 0}

test hold-3.2 {a latch clock that never rises} -body {
    lassign [hold_test::run hold_latch_stuck.txt] status output
    list $status [string match "*latch clock does not rise*" $output] [string match "*hold_ns*" $output]
} -result {1 1 0}

test hold-3.3 {CLK that never rises} -body {
    lassign [hold_test::run hold_no_clock_rise.txt] status output
    list $status [string match "*CLK never rises*" $output] [string match "*hold_ns*" $output]
} -result {1 1 0}

test hold-3.4 {no latch clock in the record} -body {
    lassign [hold_test::run hold_no_latch_clock.txt] status output
    list $status [string match "*exactly one latch clock*" $output] [string match "*hold_ns*" $output]
} -result {1 1 0}

test hold-3.5 {two latch clocks in the record} -body {
    lassign [hold_test::run hold_two_latch_clocks.txt] status output
    list $status [string match "*exactly one latch clock*" $output] [string match "*hold_ns*" $output]
} -result {1 1 0}

test hold-3.6 {no row or column lines in the record} -body {
    lassign [hold_test::run hold_no_lines.txt] status output
    list $status [string match "*no row or column lines*" $output] [string match "*hold_ns*" $output]
} -result {1 1 0}

test hold-3.7 {a record cut off in its last row} -body {
    lassign [hold_test::run hold_truncated.txt] status output
    list $status [string match "*has 4 fields, expected 7*" $output] [string match "*hold_ns*" $output]
} -result {1 1 0}

test hold-3.8 {a run folder without a record} -body {
    lassign [hold_test::run {}] status output
    list $status [string match "*cannot read*" $output] [string match "*hold_ns*" $output]
} -result {1 1 0}

cleanupTests
