package require tcltest 2.5
namespace import tcltest::*

namespace eval refstep_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root bench measure refstep.tcl]
    variable cases [file join $root tests cases]
}

# Runs the script on one case; returns the exit status and everything it printed.
proc refstep_test::run {name} {
    variable script
    variable cases
    set status [catch {exec [info nameofexecutable] $script [file join $cases $name] 2>@1} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] end]
    }
    return [list $status $output]
}

proc refstep_test::figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

proc refstep_test::near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# KNOWN ANSWERS
test refstep-1.1 {3% on the up step, 1% on the down step: the up step is the worse} -body {
    lassign [refstep_test::run refstep_up_worse.dat] status output
    list $status [refstep_test::near [refstep_test::figure $output overshoot_pct] 3.0 0.1] \
        [refstep_test::near [refstep_test::figure $output overshoot_up_pct] 3.0 0.1] [refstep_test::near [refstep_test::figure $output overshoot_down_pct] 1.0 0.1]
} -result {0 1 1 1}

test refstep-1.2 {1% up, 3% down: the down step is the worse} -body {
    lassign [refstep_test::run refstep_down_worse.dat] status output
    list $status [refstep_test::near [refstep_test::figure $output overshoot_pct] 3.0 0.1] \
        [refstep_test::near [refstep_test::figure $output overshoot_up_pct] 1.0 0.1] [refstep_test::near [refstep_test::figure $output overshoot_down_pct] 3.0 0.1]
} -result {0 1 1 1}

test refstep-1.3 {the down step comes first, 4% down and 2% up} -body {
    lassign [refstep_test::run refstep_down_first.dat] status output
    list $status [refstep_test::near [refstep_test::figure $output overshoot_pct] 4.0 0.1] \
        [refstep_test::near [refstep_test::figure $output overshoot_up_pct] 2.0 0.1] [refstep_test::near [refstep_test::figure $output overshoot_down_pct] 4.0 0.1]
} -result {0 1 1 1}

test refstep-1.4 {a first-order response has no overshoot} -body {
    lassign [refstep_test::run refstep_overdamped.dat] status output
    list $status [refstep_test::near [refstep_test::figure $output overshoot_pct] 0.0 0.05]
} -result {0 1}

test refstep-1.5 {a kick from the next VREF edge is not overshoot of the step before it} -body {
    lassign [refstep_test::run refstep_next_edge_kick.dat] status output
    list $status [refstep_test::near [refstep_test::figure $output overshoot_up_pct] 0.0 0.05] \
        [refstep_test::near [refstep_test::figure $output overshoot_down_pct] 0.0 0.05]
} -result {0 1 1}

# INPUTS THAT MUST FAIL
test refstep-2.1 {a current that falls when VREF rises} -body {
    lassign [refstep_test::run refstep_wrong_sign.dat] status output
    list $status [string match "*moved by -10.00%*" $output]
} -result {1 1}

test refstep-2.2 {VREF without a step} -body {
    lassign [refstep_test::run refstep_no_step.dat] status output
    list $status [string match "*no step*" $output]
} -result {1 1}

test refstep-2.3 {a missing file} -body {
    lassign [refstep_test::run refstep_absent.dat] status output
    list $status [string match "*cannot read*" $output] [string match "*overshoot_pct*" $output]
} -result {1 1 0}

test refstep-2.4 {a garbled number} -body {
    lassign [refstep_test::run refstep_garbled.dat] status output
    list $status [string match "*not a number*" $output] [string match "*overshoot_pct*" $output]
} -result {1 1 0}

cleanupTests
