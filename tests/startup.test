package require tcltest 2.5
namespace import tcltest::*

namespace eval startup_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root bench measure startup.tcl]
    variable cases [file join $root tests cases]
}

# Runs the script on one case; returns the exit status and everything it printed.
proc startup_test::run {name} {
    variable script
    variable cases
    set status [catch {exec [info nameofexecutable] $script [file join $cases $name] 2>@1} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] end]
    }
    return [list $status $output]
}

# As run, with several records on one command line.
proc startup_test::run_many {names} {
    variable script
    variable cases
    set paths {}
    foreach name $names {
        lappend paths [file join $cases $name]
    }
    set status [catch {exec [info nameofexecutable] $script {*}$paths 2>@1} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] end]
    }
    return [list $status $output]
}

proc startup_test::figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

proc startup_test::near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# KNOWN ANSWERS
test startup-1.1 {52 uA settling to 40 uA with 1 us leaves the 1% band at ln(30) us} -body {
    lassign [startup_test::run startup_settles.dat] status output
    list $status [startup_test::near [startup_test::figure $output ready_us] 3.401 0.01] [startup_test::near [startup_test::figure $output ramp_end_settles_us] 10.0 0.001]
} -result {0 1 1}

test startup-1.2 {a late excursion sets the ready time} -body {
    lassign [startup_test::run startup_late_glitch.dat] status output
    list $status [startup_test::near [startup_test::figure $output ready_us] 5.167 0.005]
} -result {0 1}

test startup-1.3 {the target comes from the record: 20 uA settling to a 20 uA target} -body {
    lassign [startup_test::run startup_half_target.dat] status output
    list $status [startup_test::near [startup_test::figure $output ready_us] 3.401 0.01]
} -result {0 1}

test startup-1.4 {two ramps: each record has its figure and ready_us is the later} -body {
    lassign [startup_test::run_many {startup_settles.dat startup_late_glitch.dat}] status output
    list $status [startup_test::near [startup_test::figure $output ready_settles_us] 3.401 0.01] \
        [startup_test::near [startup_test::figure $output ready_late_glitch_us] 5.167 0.005] \
        [startup_test::near [startup_test::figure $output ready_us] 5.167 0.005]
} -result {0 1 1 1}

# INPUTS THAT MUST FAIL
test startup-2.1 {a reference stuck at 160 uA} -body {
    lassign [startup_test::run startup_stuck_high.dat] status output
    list $status [string match "*never reached 40 uA within 1 %*" $output] [string match "*ready_us*" $output]
} -result {1 1 0}

test startup-2.2 {a reference that never starts} -body {
    lassign [startup_test::run startup_stuck_zero.dat] status output
    list $status [string match "*never reached 40 uA within 1 %*" $output] [string match "*ready_us*" $output]
} -result {1 1 0}

test startup-2.3 {a current at 40 uA against a 20 uA target} -body {
    lassign [startup_test::run startup_other_target.dat] status output
    list $status [string match "*never reached 20 uA*" $output]
} -result {1 1}

test startup-2.4 {a missing file} -body {
    lassign [startup_test::run startup_absent.dat] status output
    list $status [string match "*cannot read*" $output] [string match "*ready_us*" $output]
} -result {1 1 0}

test startup-2.5 {a record cut off in the middle of a row} -body {
    lassign [startup_test::run startup_truncated.dat] status output
    list $status [string match "*has 2 fields*" $output] [string match "*ready_us*" $output]
} -result {1 1 0}

test startup-2.6 {one of two ramps never starts: no ready time at all} -body {
    lassign [startup_test::run_many {startup_settles.dat startup_stuck_zero.dat}] status output
    list $status [string match "*stuck_zero: *never reached 40 uA*" $output] [string match "*ready_us =*" $output]
} -result {1 1 0}

cleanupTests
