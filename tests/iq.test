package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests synthetic.tcl]

namespace eval iq_test {
    variable script [file join $::root bench measure iq.tcl]
    variable names {time clk rstn code0 code1 code2 code3 code4 code5 code6 vdiff}
    variable sequence_i {0 127 127 0 0 16 32 64 96 112 127 0}
    variable sequence_q {127 0 0 112 96 64 32 16 0 127 127 0}
    variable lsb 2e-3
}

# Writes one channel's record; offsets map a code to its error in LSB.
proc iq_test::record {folder channel sequence lsb offsets} {
    variable names
    lassign [synthetic::dac $sequence $lsb 3e-9 $offsets] rows
    synthetic::write [file join $folder iq_$channel.txt] $names $rows
}

proc iq_test::pair {folder offsets_i offsets_q {lsb_q {}}} {
    variable sequence_i
    variable sequence_q
    variable lsb
    if {$lsb_q eq {}} {
        set lsb_q $lsb
    }
    iq_test::record $folder i $sequence_i $lsb $offsets_i
    iq_test::record $folder q $sequence_q $lsb_q $offsets_q
    return $folder
}

# Returns the exit status and the figures, or the message on a failure.
proc iq_test::run {folder} {
    variable script
    set status [catch {exec [info nameofexecutable] $script $folder 2>@1} output options]
    if {$status} {
        return [list [lindex [dict get $options -errorcode] end] $output]
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list 0 $figures]
}

proc iq_test::near {figures name expected tolerance} {
    expr {abs([dict get $figures $name] - $expected) <= $tolerance}
}

# KNOWN ANSWERS
test iq-1.1 {an ideal pair has no error in either channel} -body {
    lassign [iq_test::run [iq_test::pair [makeDirectory iq_ideal] {} {}]] status figures
    list $status [iq_test::near $figures iq_error_lsb 0.0 0.01] \
        [dict get $figures codes_converted_i] [dict get $figures codes_converted_q]
} -result {0 1 12 12}

test iq-1.2 {a code 0.3 LSB high in I reads 0.3 LSB in I only} -body {
    lassign [iq_test::run [iq_test::pair [makeDirectory iq_error_i] {64 0.3} {}]] status figures
    list $status [iq_test::near $figures error_i_lsb 0.3 0.01] \
        [iq_test::near $figures error_q_lsb 0.0 0.01] [iq_test::near $figures iq_error_lsb 0.3 0.01]
} -result {0 1 1 1}

test iq-1.3 {Q the worse channel} -body {
    lassign [iq_test::run [iq_test::pair [makeDirectory iq_worse_q] {32 0.2} {96 -0.45}]] \
        status figures
    list $status [iq_test::near $figures error_i_lsb 0.2 0.01] \
        [iq_test::near $figures error_q_lsb 0.45 0.01] [iq_test::near $figures iq_error_lsb 0.45 0.01]
} -result {0 1 1 1}

test iq-1.4 {I the worse channel} -body {
    lassign [iq_test::run [iq_test::pair [makeDirectory iq_worse_i] {96 -0.45} {32 0.2}]] \
        status figures
    list $status [iq_test::near $figures error_i_lsb 0.45 0.01] \
        [iq_test::near $figures error_q_lsb 0.2 0.01] [iq_test::near $figures iq_error_lsb 0.45 0.01]
} -result {0 1 1 1}

test iq-1.5 {each channel reads against its own end points, here a Q of twice the gain} -body {
    lassign [iq_test::run [iq_test::pair [makeDirectory iq_gain_q] {} {64 0.3} 4e-3]] \
        status figures
    list $status [iq_test::near $figures error_q_lsb 0.3 0.01] \
        [iq_test::near $figures iq_error_lsb 0.3 0.01]
} -result {0 1 1}

test iq-1.6 {a channel with swapped outputs still reads against its own end points} -body {
    lassign [iq_test::run [iq_test::pair [makeDirectory iq_swapped_q] {} {64 0.3} -2e-3]] \
        status figures
    list $status [iq_test::near $figures error_q_lsb 0.3 0.01]
} -result {0 1}

# INPUTS THAT MUST FAIL
test iq-2.1 {a missing Q record} -body {
    set folder [iq_test::pair [makeDirectory iq_missing_q] {} {}]
    file delete [file join $folder iq_q.txt]
    lassign [iq_test::run $folder] status output
    list $status [string match "*channel Q*cannot read*" $output] [string match "*iq_error_lsb*" $output]
} -result {1 1 0}

test iq-2.2 {a garbled I record} -body {
    set folder [iq_test::pair [makeDirectory iq_garbled_i] {} {}]
    set channel [open [file join $folder iq_i.txt] a]
    puts $channel " 1.0e-6 1.8 nan"
    close $channel
    lassign [iq_test::run $folder] status output
    list $status [string match "*channel I*fields*" $output] [string match "*iq_error_lsb*" $output]
} -result {1 1 0}

test iq-2.3 {a Q record that never converts code 127 has no end-point line} -body {
    set folder [makeDirectory iq_no_full_q]
    iq_test::record $folder i $iq_test::sequence_i $iq_test::lsb {}
    iq_test::record $folder q {0 16 32 48 64 80 0} $iq_test::lsb {}
    lassign [iq_test::run $folder] status output
    list $status [string match "*channel Q*code 127 never converted*" $output]
} -result {1 1}

test iq-2.4 {no run folder} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set status [catch {exec [info nameofexecutable] $iq_test::script 2>@1} output options]
    array set ::env $saved
    list $status [string match "*no run folder*" $output]
} -result {1 1}

cleanupTests
