package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench measure dac.tcl]
source [file join $root tests synthetic.tcl]

set sequence {0 127 127 127 127 0 0 0 0 16 32 64 96 112 127 0}
set lsb 2e-3

proc run_dac {args} {
    set folder [tcltest::makeDirectory dac_run]
    synthetic::dac_files $folder {*}$args
    set output [exec tclsh [file join $::root bench measure dac.tcl] $folder]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

test dac-ideal-1 {an ideal converter has no error and settles in tau ln 254} -body {
    set figures [run_dac $sequence $lsb 3e-9 {}]
    list [expr {[dict get $figures error_lsb] < 0.01}] \
        [expr {abs([dict get $figures settle_ns] - 3.0 * log(254)) < 0.1}]
} -result {1 1}

test dac-error-1 {a code 0.3 LSB high reads 0.3 LSB} -body {
    set figures [run_dac $sequence $lsb 3e-9 {64 0.3}]
    expr {abs([dict get $figures error_lsb] - 0.3) < 0.01}
} -result 1

test dac-error-2 {the worst of two errors, either order} -body {
    set first [run_dac $sequence $lsb 3e-9 {32 -0.45 96 0.2}]
    set second [run_dac $sequence $lsb 3e-9 {32 0.2 96 -0.45}]
    list [expr {abs([dict get $first error_lsb] - 0.45) < 0.01}] \
        [expr {abs([dict get $second error_lsb] - 0.45) < 0.01}]
} -result {1 1}

test dac-error-3 {an inverted output still reads against its own end points} -body {
    set figures [run_dac $sequence [expr {-$lsb}] 3e-9 {64 0.3}]
    expr {abs([dict get $figures error_lsb] - 0.3) < 0.01}
} -result 1

test dac-settle-1 {slower settling reads longer, in proportion} -body {
    set figures [run_dac $sequence $lsb 6e-9 {}]
    expr {abs([dict get $figures settle_ns] - 6.0 * log(254)) < 0.1}
} -result 1

test dac-hold-1 {hold margin from the latch clock rise to the data change} -body {
    set figures [run_dac $sequence $lsb 3e-9 {} 1.8e-9 0.7e-9]
    expr {abs([dict get $figures hold_ns] - 1.8) < 0.02}
} -result 1

test dac-hold-2 {data that moves before the latch closes gives a negative margin} -body {
    set figures [run_dac $sequence $lsb 3e-9 {} -0.4e-9 0.7e-9]
    expr {abs([dict get $figures hold_ns] + 0.4) < 0.02}
} -result 1

test dac-droop-1 {VSWH droop after a full-scale step} -body {
    set figures [run_dac $sequence $lsb 3e-9 {} 1.8e-9 0.7e-9 0.03]
    expr {abs([dict get $figures vswh_droop_mv] - 30.0) < 0.5}
} -result 1

test dac-power-1 {power is averaged over the marked sine only} -body {
    set figures [run_dac $sequence $lsb 3e-9 {}]
    list [expr {abs([dict get $figures power_mw] - 3.5) < 0.01}] \
        [expr {abs([dict get $figures power_vccd_mw] - 0.2) < 0.005}]
} -result {1 1}

test dac-power-2 {a record without the sine marker fails} -body {
    set folder [tcltest::makeDirectory dac_nomarker]
    synthetic::dac_files $folder $sequence $lsb 3e-9 {}
    set channel [open [file join $folder dac_power.txt] w]
    puts $channel " time  sine  analog  latch  digital"
    puts $channel " 0 0 1e-3 1e-3 1e-3"
    puts $channel " 1e-6 0 1e-3 1e-3 1e-3"
    close $channel
    exec tclsh [file join $root bench measure dac.tcl] $folder
} -returnCodes error -match glob -result {*marker*}

test dac-missing-1 {a missing record fails} -body {
    set folder [tcltest::makeDirectory dac_empty]
    file delete -force {*}[glob -nocomplain [file join $folder *]]
    exec tclsh [file join $root bench measure dac.tcl] $folder
} -returnCodes error -match glob -result {*cannot read*}

test dac-missing-2 {a record without full-scale steps fails} -body {
    run_dac {0 16 32 48 64 80} $lsb 3e-9 {}
} -returnCodes error -match glob -result {*never converted*}

test dac-garbled-1 {a garbled row fails} -body {
    set folder [tcltest::makeDirectory dac_garbled]
    synthetic::dac_files $folder $sequence $lsb 3e-9 {}
    set channel [open [file join $folder dac.txt] a]
    puts $channel " 1.0e-6 1.8 nan"
    close $channel
    exec tclsh [file join $root bench measure dac.tcl] $folder
} -returnCodes error -match glob -result {*fields*}

cleanupTests
