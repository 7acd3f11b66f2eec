package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench measure wave.tcl]
source [file join $root tests synthetic.tcl]

test wave-at-1 {interpolates between points} -body {
    wave::at {0 1 3} {0 10 30} 2
} -result 20.0

test wave-at-2 {outside the record fails} -body {
    wave::at {0 1 3} {0 10 30} 4
} -returnCodes error -match glob -result {*outside*}

test wave-mean-1 {average of a ramp over a window} -body {
    wave::mean {0 1 2 3 4} {0 1 2 3 4} 1 3
} -result 2.0

test wave-mean-2 {average of a step weights its parts by time} -body {
    wave::mean {0 1 1.000001 4} {0 0 3 3} 0 4
} -match regexp -result {^2\.24}

test wave-crossings-1 {rising and falling crossings are told apart} -body {
    set xs {0 1 2 3 4}
    set ys {0 2 0 2 0}
    list [wave::crossings $xs $ys 1 rise] [wave::crossings $xs $ys 1 fall]
} -result {{0.5 2.5} {1.5 3.5}}

test wave-crossings-2 {an unknown direction fails} -body {
    wave::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

test wave-outside-1 {last exit from the band, interpolated to its edge} -body {
    set xs {0 1 2 3 4}
    set ys {10 4 1.5 0.5 0}
    wave::last_outside $xs $ys 0 4 0 1
} -result 2.5

test wave-outside-2 {a record inside the band settles at once} -body {
    wave::last_outside {0 1 2} {0.1 0.1 0} 0 2 0 1
} -result 0

test wave-outside-3 {approach from below reads the same as from above} -body {
    wave::last_outside {0 1 2 3 4} {-10 -4 -1.5 -0.5 0} 0 4 0 1
} -result 2.5

test wave-read-1 {reads named columns} -body {
    set path [tcltest::makeFile " time  v(a)\n 0 1\n 1e-9 2.5\n" wave_ok.txt]
    wave::column [wave::read $path] v(a)
} -result {1 2.5}

test wave-read-2 {a file without a header fails} -body {
    set path [tcltest::makeFile " 0 1\n 1 2\n" wave_noheader.txt]
    wave::read $path
} -returnCodes error -match glob -result {*no header*}

test wave-read-3 {a short row fails} -body {
    set path [tcltest::makeFile " time v(a)\n 0 1\n 1\n" wave_short.txt]
    wave::read $path
} -returnCodes error -match glob -result {*fields*}

test wave-read-4 {an empty file fails} -body {
    set path [tcltest::makeFile "" wave_empty.txt]
    wave::read $path
} -returnCodes error -match glob -result {*no data rows*}

test wave-read-5 {an unknown column fails} -body {
    set path [tcltest::makeFile " time v(a)\n 0 1\n 1 2\n" wave_column.txt]
    wave::column [wave::read $path] v(b)
} -returnCodes error -match glob -result {*no column*}

cleanupTests
