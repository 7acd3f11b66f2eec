package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests synthetic.tcl]

set sequence {0 0 127 127 127 127 0 0 0 0 127 127 127 127 0}
set lsb 2e-3

# Converter record of synthetic::dac, and beside it PD high until pd_stop and one latch clock that
# is held low in PD unless told otherwise. pulses: 1 or 2 PD pulses, 0 for none.
proc write_records {folder pd_stop {held 1} {pulses 1}} {
    lassign [synthetic::dac $::sequence $::lsb 3e-9 {}] rows
    synthetic::write [file join $folder pdrun.txt] \
        {time clk rstn code0 code1 code2 code3 code4 code5 code6 vdiff} $rows
    set aux {}
    foreach row $rows {
        set time [lindex $row 0]
        switch $pulses {
            0 { set in_pd 0 }
            1 { set in_pd [expr {$time < $pd_stop}] }
            2 { set in_pd [expr {$time < 0.5 * $pd_stop || ($time > 0.7 * $pd_stop && $time < $pd_stop)}] }
        }
        set clock [synthetic::clock $time 0.7e-9]
        if {$in_pd && $held} {
            set clock 0.0
        }
        lappend aux [list $time [expr {$in_pd ? 1.8 : 0.0}] $clock]
    }
    synthetic::write [file join $folder pdrun_aux.txt] {time pd clkl0} $aux
}

proc run_pdrun {args} {
    set folder [tcltest::makeDirectory pdrun_run]
    write_records $folder {*}$args
    set output [exec tclsh [file join $::root bench measure pdrun.tcl] $folder]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# KNOWN ANSWERS
# PD drops between the samples at 39.75 and 40 ns, so its half level lies at 39.875 ns
test pdrun-known-1 {held clock, clean steps after a 40 ns pulse} -body {
    set figures [run_pdrun 40e-9]
    list [dict get $figures pd_fall_us] [dict get $figures clock_edges_pd] \
        [expr {[dict get $figures error_lsb] < 0.01}] \
        [expr {abs([dict get $figures settle_ns] - 3.0 * log(254)) < 0.1}] \
        [dict get $figures codes_converted]
} -result {0.0399 0 1 1 14}

test pdrun-clock-1 {a latch clock that runs in PD counts its two edges} -body {
    dict get [run_pdrun 40e-9 0] clock_edges_pd
} -result 2

test pdrun-clock-2 {a longer pulse that stops more edges} -body {
    dict get [run_pdrun 70e-9 0] clock_edges_pd
} -result 3

# FAILURES
test pdrun-order-1 {a code converted before PD falls fails} -body {
    run_pdrun 100e-9
} -returnCodes error -match glob -result {*a code was converted while PD was high*}

test pdrun-pulse-1 {a record without PD fails} -body {
    run_pdrun 40e-9 1 0
} -returnCodes error -match glob -result {*PD never rises*}

test pdrun-pulse-2 {two PD pulses fail} -body {
    run_pdrun 40e-9 1 2
} -returnCodes error -match glob -result {*exactly one PD pulse*}

test pdrun-missing-1 {a missing record fails} -body {
    set folder [tcltest::makeDirectory pdrun_empty]
    exec tclsh [file join $::root bench measure pdrun.tcl] $folder
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
