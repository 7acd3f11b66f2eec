package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases flow]
source [file join $root bench measure flow.tcl]

proc slack_case {name} {
    global cases
    flow::slacks [flow::read_report [file join $cases $name]] {slow fast}
}

proc worst_pair {name} {
    set slacks [slack_case $name]
    list [flow::worst $slacks setup] [flow::worst $slacks hold]
}

# SLACK REPORT
test flow-slack-1 {known answer: setup binds at slow, hold at fast} -body {
    worst_pair known.rpt
} -result {7.6601 1.2846}

test flow-slack-2 {negative slacks are kept with their sign} -body {
    worst_pair negative.rpt
} -result {-0.4123 -0.0310}

test flow-slack-3 {the slow corner is the worse and comes first} -body {
    worst_pair slow_worse.rpt
} -result {3.1000 0.9000}

test flow-slack-4 {the fast corner is the worse and comes second} -body {
    worst_pair fast_worse.rpt
} -result {2.5000 0.3000}

test flow-slack-5 {every corner's figure is kept} -body {
    dict get [slack_case known.rpt] hold
} -result {slow 2.3714 fast 1.2846}

test flow-slack-6 {garbled line fails} -body {
    slack_case garbled.rpt
} -returnCodes error -result {garbled slack line: hold fast 1.28.46}

test flow-slack-7 {repeated figure fails} -body {
    slack_case repeated.rpt
} -returnCodes error -result {setup slack at slow printed twice}

test flow-slack-8 {a missing corner fails} -body {
    slack_case one_corner.rpt
} -returnCodes error -result {no setup slack at fast}

test flow-slack-9 {a corner the flow does not run fails} -body {
    slack_case other_corner.rpt
} -returnCodes error -match glob -result {unknown corner typical*}

test flow-slack-10 {empty report fails} -body {
    flow::slacks "" {slow fast}
} -returnCodes error -result {no setup slack at slow}

# ROUTER METRICS
test flow-route-1 {the last pass, not the earlier ones} -body {
    flow::violations [flow::read_report [file join $cases route.json]]
} -result 0

test flow-route-2 {violations left} -body {
    flow::violations [flow::read_report [file join $cases route_violations.json]]
} -result 3

test flow-route-3 {garbled count fails} -body {
    flow::violations [flow::read_report [file join $cases route_garbled.json]]
} -returnCodes error -match glob -result {garbled detailedroute__route__drc_errors*}

test flow-route-4 {repeated count fails} -body {
    flow::violations [flow::read_report [file join $cases route_repeated.json]]
} -returnCodes error -result {detailedroute__route__drc_errors printed 2 times}

test flow-route-5 {a router that stopped before its count fails} -body {
    flow::violations [flow::read_report [file join $cases route_unfinished.json]]
} -returnCodes error -match glob -result {no detailedroute__route__drc_errors*}

# FIGURES FROM REPORT FILES
test flow-figures-1 {known answer} -body {
    flow::figures [file join $cases known.rpt] [file join $cases route.json]
} -result {setup_slack_ns 7.6601 hold_slack_ns 1.2846 route_violations 0}

test flow-figures-2 {missing slack report fails} -body {
    flow::figures [file join $cases absent.rpt] [file join $cases route.json]
} -returnCodes error -match glob -result {no report *absent.rpt}

test flow-figures-3 {missing router metrics fail} -body {
    flow::figures [file join $cases known.rpt] [file join $cases absent.json]
} -returnCodes error -match glob -result {no report *absent.json}

test flow-figures-4 {a garbled report fails the whole bench} -body {
    flow::figures [file join $cases garbled.rpt] [file join $cases route.json]
} -returnCodes error -match glob -result {garbled slack line*}

# SCRIPT ENTRY
test flow-run-1 {no run folder fails before the flow starts} -body {
    set channel [open |[list env -u SIGNOFF_DIR tclsh [file join $root bench measure flow.tcl] 2>@1]]
    read $channel
    catch {close $channel}
} -result 1

cleanupTests
