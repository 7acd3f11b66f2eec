# Image of a complex tone on the I/Q pair of the real-number model

set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here model.tcl]
package require math::fourier

namespace eval image {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable points 4096
    variable cycles 205
}

# SPECTRUM
# Tone over image in dB of x = i + j q, the means removed, for a record that holds a whole number
# of cycles of a tone at bin cycles. The image of bin k is bin N - k.
proc image::db {i_samples q_samples cycles} {
    set count [llength $i_samples]
    if {[llength $q_samples] != $count} {
        error "image: I holds $count samples and Q [llength $q_samples]"
    }
    if {$count < 4 || ($count & ($count - 1)) != 0} {
        error "image: the record needs a power of 2 samples, has $count"
    }
    if {![string is integer -strict $cycles] || $cycles <= 0 || 2 * $cycles >= $count} {
        error "image: tone bin $cycles outside the record"
    }
    foreach value [concat $i_samples $q_samples] {
        if {![string is double -strict $value]} {
            error "image: sample $value is not a number"
        }
    }

    set mean_i [expr {[tcl::mathop::+ {*}$i_samples] / double($count)}]
    set mean_q [expr {[tcl::mathop::+ {*}$q_samples] / double($count)}]
    set spectrum [math::fourier::dft [lmap a $i_samples b $q_samples {
        list [expr {$a - $mean_i}] [expr {$b - $mean_q}]
    }]]
    set powers [lmap line $spectrum {
        lassign $line real imaginary
        expr {$real * $real + $imaginary * $imaginary}
    }]

    set tone [lindex $powers $cycles]
    set image [lindex $powers [expr {$count - $cycles}]]
    set largest [tcl::mathfunc::max {*}[lreplace $powers $cycles $cycles]]
    if {$tone <= $largest} {
        error "image: the tone is not the largest line of the spectrum"
    }
    if {$image == 0.0} {
        error "image: the image bin is exactly zero, no finite image_db"
    }
    return [expr {10.0 * log10($tone / $image)}]
}

# RECORD
# The pair testbench's table: header, then index and the two differential outputs per sample.
proc image::record {path rows} {
    set table [wave::read $path]
    set i_samples [wave::column $table differential_i]
    set q_samples [wave::column $table differential_q]
    if {[llength $i_samples] != $rows} {
        error "image: $path holds [llength $i_samples] rows, expected $rows"
    }
    return [list $i_samples $q_samples]
}

# RUN
# The pair model on two parameter files, in folder. The testbench's phase offset is in steps of
# 2 pi / 4096.
proc image::run {folder parameters_i parameters_q {phase_offset 0.5}} {
    variable root
    variable points
    variable cycles

    set folder [file normalize $folder]
    file mkdir $folder
    set overrides [list -Psavtx_iq_tb.PHASE_OFFSET=$phase_offset]
    foreach name {PARAMETERS_I PARAMETERS_Q} path [list $parameters_i $parameters_q] {
        set path [file normalize $path]
        if {[string first \" $path] >= 0 || [string length $path] > 1024} {
            error "image: $path cannot be passed to the testbench (a quote, or over 1024 characters)"
        }
        if {![file readable $path]} {
            error "image: cannot read $path"
        }
        lappend overrides "-Psavtx_iq_tb.$name=\"$path\""
    }

    set log [file join $folder image.log]
    set compiled [file join $folder savtx_iq.vvp]
    set table [file join $folder iq_tone.txt]
    file delete $log $table
    model::call $log iverilog -g2012 -Wall -Wno-timescale -o $compiled {*}$overrides \
        [file join $root model savtx_dac.sv] [file join $root model savtx_iq.sv] \
        [file join $root rtl savtx_decoder.sv] [file join $root bench model savtx_iq_tb.sv]
    model::call_in $folder $log vvp -n $compiled

    lassign [image::record $table $points] i_samples q_samples
    return [image::db $i_samples $q_samples $cycles]
}

proc image::main {folder parameters_i parameters_q} {
    puts [format "image_db = %.3f" [image::run $folder $parameters_i $parameters_q]]
}

if {[wave::is_main [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh image.tcl FOLDER PARAMETERS_I PARAMETERS_Q"
        exit 2
    }
    if {[catch {image::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
