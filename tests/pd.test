package require tcltest 2.5
namespace import tcltest::*

namespace eval pd_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root bench measure pd.tcl]
    variable cases [file join $root tests cases]
}

# Runs the script on one case; returns the exit status and everything it printed.
proc pd_test::run {name} {
    variable script
    variable cases
    set status [catch {exec [info nameofexecutable] $script [file join $cases $name] 2>@1} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] end]
    }
    return [list $status $output]
}

proc pd_test::figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

proc pd_test::near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# KNOWN ANSWERS
# pd_known.dat: 40 uA before the first pulse; PD edges cross mid-level 0.5 ns into each 1 ns edge.
# After the 20 us pulse the row rises to 44 uA at 38 us and falls to 40 uA at 40 us, so it enters
# the 1 % band at 39.8 us; after the 1 us pulse it ramps from 51.6 us to 40 uA at 53.6 us (39.6 uA
# at 53.58 us); after the 0.1 us pulse from 30 uA at 66.6 us to 40 uA at 67.6 us (67.56 us).
test pd-1.1 {wake after each pulse, the worst after the first} -body {
    lassign [pd_test::run pd_known.dat] status output
    list $status [pd_test::near [pd_test::figure $output wake_pd20_us] 4.2995 0.001] \
        [pd_test::near [pd_test::figure $output wake_pd1_us] 2.0795 0.001] \
        [pd_test::near [pd_test::figure $output wake_pd0p1_us] 0.9595 0.001] \
        [pd_test::near [pd_test::figure $output wake_us] 4.2995 0.001] \
        [pd_test::near [pd_test::figure $output target_ua] 40.0 0.001]
} -result {0 1 1 1 1 1}

test pd-1.2 {the worst wake after the last pulse} -body {
    lassign [pd_test::run pd_worst_last.dat] status output
    list $status [pd_test::near [pd_test::figure $output wake_pd0p1_us] 8.0195 0.001] \
        [pd_test::near [pd_test::figure $output wake_pd20_us] 4.2995 0.001] \
        [pd_test::near [pd_test::figure $output wake_us] 8.0195 0.001]
} -result {0 1 1 1}

# The supplies draw 5, 0.2 and 0.05 uA in power-down and VDDA drops to 1 uA for the last
# microsecond of the 20 us pulse, the window read: 1.25 uA, never 5.25 or a negative sum.
test pd-1.3 {current over the last microsecond of the 20 us pulse, each supply and the sum} -body {
    lassign [pd_test::run pd_known.dat] status output
    list $status [pd_test::near [pd_test::figure $output pd_current_ua] 1.25 1e-3] \
        [pd_test::near [pd_test::figure $output pd_vdda_ua] 1.0 1e-3] \
        [pd_test::near [pd_test::figure $output pd_vddl_ua] 0.2 1e-3] \
        [pd_test::near [pd_test::figure $output pd_vccd_ua] 0.05 1e-3]
} -result {0 1 1 1 1}

# INPUTS THAT MUST FAIL
test pd-2.1 {a row that never wakes after the last pulse} -body {
    lassign [pd_test::run pd_never_wakes.dat] status output
    list $status [string match "*after the pd0p1 pulse the row ends at 0 uA*" $output] \
        [string match "*wake_us*" $output]
} -result {1 1 0}

test pd-2.2 {a row that settles 5 % low after the 1 us pulse} -body {
    lassign [pd_test::run pd_wrong_level.dat] status output
    list $status [string match "*after the pd1 pulse the row ends at 38 uA*" $output] \
        [string match "*wake_us*" $output]
} -result {1 1 0}

test pd-2.3 {PD falls once and never pulses} -body {
    lassign [pd_test::run pd_no_pulses.dat] status output
    list $status [string match "*expected 4 falling and 3 rising PD edges, found 1 and 0*" $output]
} -result {1 1}

test pd-2.4 {a record that starts awake} -body {
    lassign [pd_test::run pd_starts_awake.dat] status output
    list $status [string match "*does not start in power-down*" $output]
} -result {1 1}

test pd-2.5 {a bias still moving before the first pulse sets no target} -body {
    lassign [pd_test::run pd_drifting.dat] status output
    list $status [string match "*still moves by more than 0.1 %*" $output] \
        [string match "*wake_us*" $output]
} -result {1 1 0}

test pd-2.6 {a first pulse of 10 us cannot be read 20 us after PD rises} -body {
    lassign [pd_test::run pd_short_pulse.dat] status output
    list $status [string match "*first pulse is shorter than 20 us*" $output] \
        [string match "*pd_current_ua*" $output]
} -result {1 1 0}

test pd-2.7 {a row that keeps its current through power-down} -body {
    lassign [pd_test::run pd_stays_on.dat] status output
    list $status [string match "*power-down leaves*in the row*" $output] \
        [string match "*pd_current_ua*" $output]
} -result {1 1 0}

test pd-2.8 {a record cut off in the middle of a row} -body {
    lassign [pd_test::run pd_truncated.dat] status output
    list $status [string match "*has 3 fields*" $output] [string match "*wake_us*" $output]
} -result {1 1 0}

test pd-2.9 {a missing file} -body {
    lassign [pd_test::run pd_absent.dat] status output
    list $status [string match "*cannot read*" $output] [string match "*wake_us*" $output]
} -result {1 1 0}

cleanupTests
