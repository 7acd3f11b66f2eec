package require tcltest 2.5

tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
tcltest::configure {*}$argv

# runAllTests reports but never exits non-zero, so count the failures from its summary
set failures 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::failures $numTests(Failed)
}
tcltest::runAllTests
exit [expr {$failures > 0}]
