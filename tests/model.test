package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench measure model.tcl]

# Record of one tone and a list of spurs (bin, amplitude relative to the tone), sampled count times.
proc tone_record {count cycles spurs} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        set value [expr {0.25 * sin(2.0 * $pi * $cycles * $index / $count) + 0.01}]
        foreach {bin amplitude} $spurs {
            set value [expr {$value + 0.25 * $amplitude * sin(2.0 * $pi * $bin * $index / $count + 0.3)}]
        }
        lappend samples $value
    }
    return $samples
}

# Exponential step of the differential output: from initial to final, starting delay after the
# edge, with one time constant; held at initial before. Returns times and values.
proc step_record {edge delay tau initial final stop} {
    set times {}
    set values {}
    set start [expr {$edge + $delay}]
    set points [expr {int(round($stop / 0.02e-9))}]
    for {set index 0} {$index <= $points} {incr index} {
        set time [expr {$index * 0.02e-9}]
        if {$time < $start} {
            set value $initial
        } else {
            set value [expr {$final + ($initial - $final) * exp(-($time - $start) / $tau)}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

proc write_file {name text} {
    return [makeFile $text $name]
}

# SPECTRUM
test model-1.1 {a spur 50 dB below the tone reads 50 dBc} -body {
    format %.2f [model::sfdr [tone_record 1024 51 {153 0.0031623}] 51]
} -result 50.00

test model-1.2 {the larger of two spurs counts, in either order of bins} -body {
    list [format %.2f [model::sfdr [tone_record 1024 51 {102 0.0056234 300 0.0017783}] 51]] \
         [format %.2f [model::sfdr [tone_record 1024 51 {102 0.0017783 300 0.0056234}] 51]]
} -result {45.00 45.00}

test model-1.3 {a spur above the tone is an error, not a negative SFDR} -body {
    model::sfdr [tone_record 1024 51 {7 2.0}] 51
} -returnCodes error -match glob -result {*not the largest*}

test model-1.4 {a record that is not a power of 2 long is refused} -body {
    model::sfdr [lrange [tone_record 1024 51 {153 0.01}] 0 999] 51
} -returnCodes error -match glob -result {*power of 2*}

test model-1.5 {the tone bin must lie inside the record} -body {
    model::sfdr [tone_record 1024 51 {153 0.01}] 600
} -returnCodes error -match glob -result {*outside the record*}

# STEP RESPONSE
test model-2.1 {a rising step gives back its time constant and delay} -body {
    lassign [step_record 10e-9 1.0e-9 0.5e-9 -0.254 0.254 40e-9] times values
    set fit [model::step_fit $times $values 10e-9 40e-9]
    list [format %.3f [expr {1e9 * [dict get $fit tau]}]] [format %.3f [expr {1e9 * [dict get $fit delay]}]]
} -result {0.500 1.000}

test model-2.2 {a falling step of another size gives back its own figures} -body {
    lassign [step_record 10e-9 0.4e-9 1.2e-9 0.25 -0.2 60e-9] times values
    set fit [model::step_fit $times $values 10e-9 60e-9]
    list [format %.3f [expr {1e9 * [dict get $fit tau]}]] [format %.3f [expr {1e9 * [dict get $fit delay]}]]
} -result {1.200 0.400}

test model-2.3 {an output that does not move is an error} -body {
    lassign [step_record 10e-9 1.0e-9 0.5e-9 0.1 0.1 40e-9] times values
    model::step_fit $times $values 10e-9 40e-9
} -returnCodes error -match glob -result {*no step*}

# CONDUCTANCE
test model-3.1 {each unit losing G per volt of its side gives back G} -body {
    set conductance 2.5e-9
    set outp {}
    set outn {}
    for {set code 0} {$code < 128} {incr code} {
        lappend outp [expr {0.002 * $code}]
        lappend outn [expr {0.002 * (127 - $code)}]
    }
    set total {}
    for {set k 0} {$k < 127} {incr k} {
        set currents {}
        for {set code 0} {$code < 128} {incr code} {
            set side [expr {$k < $code ? [lindex $outp $code] : [lindex $outn $code]}]
            lappend currents [expr {(10e-6 + 1e-8 * $k) - $conductance * ($side - [lindex $outp end])}]
        }
        lappend total $currents
    }
    format %.3e [model::conductance $total $outp $outn]
} -result 2.500e-09

test model-3.2 {side voltages that never move leave no conductance} -body {
    model::conductance [list [lrepeat 4 1e-5]] {0.1 0.1 0.1 0.1} {0.1 0.1 0.1 0.1}
} -returnCodes error -match glob -result {*never move*}

# AGREEMENT
test model-4.1 {the largest difference is found whichever list is larger there} -body {
    list [model::largest_difference {0.0 0.1 -0.3 0.2} {0.0 0.05 0.0 0.2}] \
         [model::largest_difference {0.0 0.05 0.0 0.2} {0.0 0.1 -0.3 0.2}]
} -result {0.3 0.3}

test model-4.2 {lists of different lengths are an error} -body {
    model::largest_difference {0.0 0.1} {0.0 0.1 0.2}
} -returnCodes error -match glob -result {*lists of 2 and 3*}

# MODEL RECORDS AND DECK
test model-5.1 {a model record of the wrong length is an error} -body {
    model::record [write_file short.txt "code differential\n0 -0.25\n1 0.25\n"] 128
} -returnCodes error -match glob -result {*holds 2 rows, expected 128*}

test model-5.2 {a garbled model record is an error} -body {
    model::record [write_file garbled.txt "code differential\n0 -0.25\n1 nan-ish\n"] 2
} -returnCodes error -match glob -result {*not a number*}

test model-5.3 {a missing model record is an error} -body {
    model::record [file join [temporaryDirectory] none.txt] 128
} -returnCodes error -match glob -result {*cannot read*}

test model-5.4 {the staircase's end is read from the stimulus} -body {
    model::deck_parameter [file join $root bench model_codes.inc] static_stop
} -result 1.024e-06

test model-5.5 {a missing stimulus parameter is an error} -body {
    model::deck_parameter [write_file codes.inc ".param other = 1\n"] static_stop
} -returnCodes error -match glob -result {*no .param static_stop*}

test model-5.6 {a table is cut at a time} -body {
    dict get [model::until {time {0 1 2 3} a {5 6 7 8}} 2.5] a
} -result {5 6 7}

cleanupTests
