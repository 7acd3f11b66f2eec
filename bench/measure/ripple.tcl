# Supply ripple at mid-scale: output components at 1 MHz and 10 MHz against those on VDDA

set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
package require math::fourier

namespace eval ripple {
    variable span 1e-6        ;# analysis window: whole periods of both tones and of the clock
    variable points 1024
    variable reference 0.05   ;# VDDA amplitude that ripple_mv is quoted for
}

# Amplitude of the component at each frequency over the last span of the record.
proc ripple::amplitudes {times values frequencies} {
    variable span
    variable points
    set end [lindex $times end]
    set start [expr {$end - $span}]
    if {$start < [lindex $times 0]} {
        error "ripple: the record is shorter than [expr {$span * 1e6}] us"
    }
    set step [expr {$span / $points}]
    set samples {}
    for {set index 0} {$index < $points} {incr index} {
        lappend samples [wave::at $times $values [expr {$start + $index * $step}]]
    }
    set spectrum [math::fourier::dft $samples]
    set result {}
    foreach frequency $frequencies {
        set bin [expr {$frequency * $span}]
        if {abs($bin - round($bin)) > 1e-6} {
            error "ripple: $frequency Hz is not a whole number of periods in the window"
        }
        lassign [lindex $spectrum [expr {round($bin)}]] real imaginary
        lappend result [expr {2.0 * hypot($real, $imaginary) / $points}]
    }
    return $result
}

proc ripple::measure {path} {
    variable reference
    set table [wave::read $path]
    set times [wave::column $table time]
    lassign [ripple::amplitudes $times [wave::column $table vdda] {1e6 1e7}] supply1 supply10
    lassign [ripple::amplitudes $times [wave::column $table vdiff] {1e6 1e7}] output1 output10
    if {$supply1 <= 0.0 || $supply10 <= 0.0} {
        error "ripple: no ripple on VDDA at 1 MHz or 10 MHz"
    }
    if {$output10 <= 0.0} {
        error "ripple: no output component at 10 MHz to compare"
    }
    return [dict create \
        ripple_mv [expr {1e3 * $output1 * $reference / $supply1}] \
        rejection10_db [expr {20.0 * log10($supply10 / $output10)}] \
        supply1_mv [expr {1e3 * $supply1}] supply10_mv [expr {1e3 * $supply10}]]
}

proc ripple::main {folder} {
    set result [ripple::measure [file join $folder ripple.txt]]
    puts [format "ripple_mv = %.4f" [dict get $result ripple_mv]]
    puts [format "rejection10_db = %.3f" [dict get $result rejection10_db]]
    puts [format "vdda_ripple1_mv = %.3f" [dict get $result supply1_mv]]
    puts [format "vdda_ripple10_mv = %.3f" [dict get $result supply10_mv]]
}

if {[wave::is_main [info script]]} {
    wave::main ripple ripple::main
}
