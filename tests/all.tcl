package require tcltest 2.5

tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
tcltest::configure {*}$argv

# runAllTests returns 1 on a failed test or a test file that could not be sourced, but never
# exits with it; its last summary holds the totals
array set totals {Passed 0 Failed 0 Skipped 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    foreach kind {Passed Failed Skipped} {
        set ::totals($kind) $numTests($kind)
    }
}
set status [tcltest::runAllTests]
puts "tcltest: $totals(Passed) passed, $totals(Failed) failed, $totals(Skipped) skipped"
exit [expr {$status || $totals(Failed) > 0}]
