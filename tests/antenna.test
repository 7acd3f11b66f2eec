package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
set magicrc [file join $::env(PDK_ROOT) $pdk libs.tech magic sky130A.magicrc]

# Draws the test gate with a metal 1 line of the given length and returns what layout/antenna.tcl
# prints for it.
proc antenna_count {folder length} {
    set gds [file join $folder antenna_gate_line.gds]
    set ::env(ANTENNA_LINE_UM) $length
    set ::env(ANTENNA_GDS) $gds
    set ::env(ANTENNA_TOP) antenna_gate_line
    exec magic -dnull -noconsole -rcfile $::magicrc \
        [file join $::root tests cases antenna_gate_line.tcl] < /dev/null
    set output [exec magic -dnull -noconsole -rcfile $::magicrc \
        [file join $::root layout antenna.tcl] < /dev/null]
    if {![regexp -line {^antenna_violations = (\d+)$} $output -> count]} {
        error "no antenna count in: $output"
    }
    return $count
}

test antenna-long-line-1 {a gate on 1.5 mm of metal 1 breaks the metal 1 ratio} -body {
    expr {[antenna_count [tcltest::makeDirectory antenna_long] 1500] > 0}
} -result 1

test antenna-short-line-1 {the same gate on 5 um of metal 1 is within every ratio} -body {
    antenna_count [tcltest::makeDirectory antenna_short] 5
} -result 0

cleanupTests
