package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench measure decoder.tcl]

# FIGURE PARSING
test decoder-figure-1 {count among other lines} -body {
    decoder::figure "checks = 769\nfailures = 48\ndone" failures
} -result 48

test decoder-figure-2 {the named figure, not its neighbour} -body {
    list [decoder::figure "unknown_bits = 0\nfailures = 7" failures] \
         [decoder::figure "failures = 7\nunknown_bits = 0" unknown_bits]
} -result {7 0}

test decoder-figure-3 {missing figure fails} -body {
    decoder::figure "checks = 769\n" failures
} -returnCodes error -match glob -result {no failures*}

test decoder-figure-4 {garbled figure fails} -body {
    decoder::figure "failures = x1\n" failures
} -returnCodes error -match glob -result {garbled failures*}

test decoder-figure-5 {repeated figure fails} -body {
    decoder::figure "failures = 0\nfailures = 2\n" failures
} -returnCodes error -match glob -result {failures printed 2 times}

test decoder-figure-6 {empty output fails} -body {
    decoder::figure "" unknown_bits
} -returnCodes error -match glob -result {no unknown_bits*}

# BENCHES ON THE RTL
test decoder-run-1 {the decoder as committed} -setup {
    set folder [makeDirectory decoder_run]
} -body {
    set channel [open |[list tclsh [file join $root bench measure decoder.tcl] $folder 2>@1]]
    set output [read $channel]
    list [catch {close $channel}] $output
} -cleanup {
    removeDirectory decoder_run
} -result [list 0 "failures = 0\nunknown_bits = 0\n"]

test decoder-run-3 {no run folder fails} -body {
    set channel [open |[list env -u SIGNOFF_DIR tclsh [file join $root bench measure decoder.tcl] 2>@1]]
    read $channel
    catch {close $channel}
} -result 1

cleanupTests
