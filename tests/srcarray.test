package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests synthetic.tcl]

# One operating point as the deck's wrdata writes it: a scale column, the 127 unit senses and the
# dummy's. changes maps a unit to its current; the rest carry nominal.
proc drain_table {folder changes {nominal 10e-6} {dummy 10e-6}} {
    set names {vdda}
    set row {1.8}
    for {set k 0} {$k < 127} {incr k} {
        lappend names i(vs$k)
        lappend row [expr {[dict exists $changes $k] ? [dict get $changes $k] : $nominal}]
    }
    lappend names i(vsdum)
    lappend row $dummy
    synthetic::write [file join $folder srcarray.txt] $names [list $row]
}

proc run_srcarray {folder} {
    set output [exec tclsh [file join $::root bench measure srcarray.tcl] $folder]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc rounded {figures} {
    set result {}
    foreach name {unit_ua sum_ma sigma_pct spread_pct dummy_ua} {
        lappend result [format %.4f [dict get $figures $name]]
    }
    return $result
}

test srcarray-known-1 {one unit 2% high and one 2% low about 10 uA} -body {
    set folder [tcltest::makeDirectory srcarray_known]
    drain_table $folder {5 10.2e-6 100 9.8e-6} 10e-6 9.5e-6
    rounded [run_srcarray $folder]
} -result {10.0000 1.2700 0.2520 4.0000 9.5000}

test srcarray-scale-1 {twice the current, the same relative spread} -body {
    set folder [tcltest::makeDirectory srcarray_scale]
    drain_table $folder {5 20.4e-6 100 19.6e-6} 20e-6 19e-6
    rounded [run_srcarray $folder]
} -result {20.0000 2.5400 0.2520 4.0000 19.0000}

test srcarray-order-1 {the spread does not depend on where the extremes sit} -body {
    set folder [tcltest::makeDirectory srcarray_first]
    drain_table $folder {0 10.3e-6 126 9.9e-6}
    set first [dict get [run_srcarray $folder] spread_pct]
    set folder [tcltest::makeDirectory srcarray_last]
    drain_table $folder {0 9.9e-6 126 10.3e-6}
    set last [dict get [run_srcarray $folder] spread_pct]
    list [format %.4f $first] [format %.4f $last]
} -result {3.9994 3.9994}

test srcarray-sign-1 {currents out of the senses the wrong way fail} -body {
    set folder [tcltest::makeDirectory srcarray_sign]
    drain_table $folder {} -10e-6
    run_srcarray $folder
} -returnCodes error -match glob -result {*no current*}

test srcarray-missing-1 {a missing unit sense fails} -body {
    set folder [tcltest::makeDirectory srcarray_short]
    set names {vdda}
    set row {1.8}
    for {set k 0} {$k < 126} {incr k} {
        lappend names i(vs$k)
        lappend row 10e-6
    }
    synthetic::write [file join $folder srcarray.txt] $names [list $row]
    run_srcarray $folder
} -returnCodes error -match glob -result {*no column i(vs126)*}

test srcarray-garbled-1 {a text field fails} -body {
    set folder [tcltest::makeDirectory srcarray_garbled]
    drain_table $folder {}
    set channel [open [file join $folder srcarray.txt] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder srcarray.txt] w]
    puts -nonewline $channel [regsub {1.000000000000e-05} $text oops]
    close $channel
    run_srcarray $folder
} -returnCodes error -match glob -result {*not a number*}

test srcarray-absent-1 {no table fails} -body {
    run_srcarray [tcltest::makeDirectory srcarray_absent]
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
