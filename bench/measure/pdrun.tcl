# Whole DAC after a power-down: the full-scale steps that follow, and the latch clock held in PD

set here [file dirname [file normalize [info script]]]
source [file join $here dac.tcl]

namespace eval pdrun {}

# Start and end of the one PD pulse, from its half level
proc pdrun::pulse {aux} {
    set times [wave::column $aux time]
    set pd [wave::column $aux pd]
    set threshold [expr {0.5 * [tcl::mathfunc::max {*}$pd]}]
    if {$threshold <= 0.0} {
        error "pdrun: PD never rises"
    }
    set rises [wave::crossings $times $pd $threshold rise]
    set falls [wave::crossings $times $pd $threshold fall]
    set high_at_start [expr {[lindex $pd 0] > $threshold}]
    if {[llength $falls] != 1 || [llength $rises] != ($high_at_start ? 0 : 1)} {
        error "pdrun: the record must hold exactly one PD pulse"
    }
    set start [expr {$high_at_start ? [lindex $times 0] : [lindex $rises 0]}]
    return [list $start [lindex $falls 0]]
}

# Latch clock edges, either way, while PD is high
proc pdrun::held_edges {aux start stop} {
    set times [wave::column $aux time]
    set clock [wave::column $aux clkl0]
    set threshold [expr {0.5 * [tcl::mathfunc::max {*}$clock]}]
    set count 0
    foreach direction {rise fall} {
        foreach time [wave::crossings $times $clock $threshold $direction] {
            if {$time > $start && $time < $stop} {
                incr count
            }
        }
    }
    return $count
}

proc pdrun::main {folder} {
    set table [wave::read [file join $folder pdrun.txt]]
    set aux [wave::read [file join $folder pdrun_aux.txt]]
    lassign [pdrun::pulse $aux] start stop

    set samples [dac::samples $table]
    foreach sample $samples {
        if {[dict get $sample edge] < $stop} {
            error "pdrun: a code was converted while PD was high"
        }
    }

    puts [format "pd_fall_us = %.4f" [expr {1e6 * $stop}]]
    puts [format "first_code_us = %.4f" [expr {1e6 * [dict get [lindex $samples 0] edge]}]]
    puts "clock_edges_pd = [pdrun::held_edges $aux $start $stop]"
    puts [format "error_lsb = %.5f" [dac::error_lsb $samples]]
    puts [format "settle_ns = %.4f" [expr {1e9 * [dac::settle $table $samples]}]]
    puts "codes_converted = [llength $samples]"
}

if {[wave::is_main [info script]]} {
    wave::main pdrun pdrun::main
}
