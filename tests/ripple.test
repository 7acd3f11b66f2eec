package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench measure ripple.tcl]
source [file join $root tests synthetic.tcl]

# 3 us record, 0.5 ns steps; amplitudes in volts at 1 MHz and 10 MHz on VDDA and the output
proc ripple_rows {supply1 supply10 output1 output10 {length 3e-6}} {
    set pi [expr {acos(-1)}]
    set rows {}
    for {set step 0} {$step * 0.5e-9 <= $length} {incr step} {
        set time [expr {$step * 0.5e-9}]
        set one [expr {sin(2 * $pi * 1e6 * $time)}]
        set ten [expr {sin(2 * $pi * 1e7 * $time + 0.3)}]
        lappend rows [list $time [expr {1.8 + $supply1 * $one + $supply10 * $ten}] \
            [expr {0.001 + $output1 * $one + $output10 * $ten}]]
    }
    return $rows
}

proc run_ripple {rows} {
    set folder [tcltest::makeDirectory ripple_run]
    synthetic::write [file join $folder ripple.txt] {time vdda vdiff} $rows
    set output [exec tclsh [file join $::root bench measure ripple.tcl] $folder]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

test ripple-known-1 {2 mV out for 50 mV in, and 40 dB at 10 MHz} -body {
    set figures [run_ripple [ripple_rows 0.05 0.05 0.002 0.0005]]
    list [format %.3f [dict get $figures ripple_mv]] [format %.2f [dict get $figures rejection10_db]]
} -result {2.000 40.00}

test ripple-scale-1 {ripple is quoted for 50 mV on VDDA} -body {
    set figures [run_ripple [ripple_rows 0.1 0.05 0.002 0.0005]]
    format %.3f [dict get $figures ripple_mv]
} -result 1.000

test ripple-separate-1 {the two tones are kept apart} -body {
    set figures [run_ripple [ripple_rows 0.05 0.05 0.0 0.005]]
    list [expr {[dict get $figures ripple_mv] < 1e-3}] [format %.2f [dict get $figures rejection10_db]]
} -result {1 20.00}

test ripple-short-1 {a record shorter than the window fails} -body {
    run_ripple [ripple_rows 0.05 0.05 0.002 0.0005 0.8e-6]
} -returnCodes error -match glob -result {*shorter*}

test ripple-flat-1 {no ripple on VDDA fails} -body {
    run_ripple [ripple_rows 0.0 0.0 0.002 0.0005]
} -returnCodes error -match glob -result {*no ripple on VDDA*}

test ripple-garbled-1 {a text field fails} -body {
    set folder [tcltest::makeDirectory ripple_garbled]
    set rows [ripple_rows 0.05 0.05 0.002 0.0005]
    synthetic::write [file join $folder ripple.txt] {time vdda vdiff} $rows
    set channel [open [file join $folder ripple.txt] a]
    puts $channel " 3.1e-6 1.8 oops"
    close $channel
    exec tclsh [file join $root bench measure ripple.tcl] $folder
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
