# Whole-DAC transient: settled error, settling of the full-scale steps, hold margin, VSWH droop

set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here linearity.tcl]

namespace eval dac {
    variable window 2e-9      ;# averaging window before each retiming edge
    variable codes 127
}

proc dac::code_at {table time threshold} {
    set times [wave::column $table time]
    set code 0
    for {set bit 0} {$bit < 7} {incr bit} {
        if {[wave::at $times [wave::column $table code$bit] $time] > $threshold} {
            incr code [expr {1 << $bit}]
        }
    }
    return $code
}

# One record per converted code: the code present at CLK's rise, the retiming (falling) edge that
# puts it out, the next falling edge, and the output averaged just before that next edge.
proc dac::edges {table} {
    set times [wave::column $table time]
    set clock [wave::column $table clk]
    set threshold [expr {0.5 * [tcl::mathfunc::max {*}$clock]}]
    set rises [wave::crossings $times $clock $threshold rise]
    set falls [wave::crossings $times $clock $threshold fall]
    if {[llength $rises] < 3 || [llength $falls] < 3} {
        error "dac: fewer than 3 clock edges in the record"
    }
    return [dict create threshold $threshold rises $rises falls $falls]
}

proc dac::samples {table} {
    variable window
    set times [wave::column $table time]
    set reset [wave::column $table rstn]
    set vdiff [wave::column $table vdiff]
    set edges [dac::edges $table]
    dict with edges {}

    set samples {}
    foreach rise $rises {
        if {[wave::at $times $reset $rise] < $threshold} {
            continue
        }
        set following {}
        foreach fall $falls {
            if {$fall > $rise} {
                lappend following $fall
            }
            if {[llength $following] == 2} {
                break
            }
        }
        if {[llength $following] < 2} {
            continue
        }
        lassign $following edge next
        set value [wave::mean $times $vdiff [expr {$next - $window}] $next]
        lappend samples [dict create code [dac::code_at $table $rise $threshold] \
            edge $edge next $next value $value]
    }
    if {[llength $samples] == 0} {
        error "dac: no code converted after reset"
    }
    return $samples
}

proc dac::endpoints {samples} {
    variable codes
    foreach end [list 0 $codes] {
        set values {}
        foreach sample $samples {
            if {[dict get $sample code] == $end} {
                lappend values [dict get $sample value]
            }
        }
        if {[llength $values] == 0} {
            error "dac: code $end never converted, no end-point line"
        }
        lappend result [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    }
    return $result
}

proc dac::error_lsb {samples} {
    variable codes
    lassign [dac::endpoints $samples] zero full
    set pairs {}
    foreach sample $samples {
        lappend pairs [dict get $sample code] [dict get $sample value]
    }
    return [linearity::line_error $pairs $zero $full $codes]
}

# Settling of every 0 to 127 and 127 to 0 step; the final value is the average over the window
# before the edge that ends the hold.
proc dac::settle {table samples} {
    variable codes
    set times [wave::column $table time]
    set vdiff [wave::column $table vdiff]
    lassign [dac::endpoints $samples] zero full
    set band [expr {0.5 * abs($full - $zero) / $codes}]

    set worst {}
    set count [llength $samples]
    for {set index 1} {$index < $count} {incr index} {
        set before [dict get [lindex $samples [expr {$index - 1}]] code]
        set sample [lindex $samples $index]
        set code [dict get $sample code]
        if {!(($before == 0 && $code == $codes) || ($before == $codes && $code == 0))} {
            continue
        }
        set last $index
        while {$last + 1 < $count && [dict get [lindex $samples [expr {$last + 1}]] code] == $code} {
            incr last
        }
        set final [dict get [lindex $samples $last] value]
        set edge [dict get $sample edge]
        set end [dict get [lindex $samples $last] next]
        set time [expr {[wave::last_outside $times $vdiff $edge $end $final $band] - $edge}]
        if {$worst eq {} || $time > $worst} {
            set worst $time
        }
    }
    if {$worst eq {}} {
        error "dac: no 0 to $codes or $codes to 0 step in the record"
    }
    return $worst
}

# Hold margin: from the latest latch clock rise to the first data line change after CLK's rise.
proc dac::hold {aux clock_rises} {
    set times [wave::column $aux time]
    set clock_names [lsort -dictionary [lsearch -all -inline -glob [dict keys $aux] clkl*]]
    set data_names [lsearch -all -inline -regexp [dict keys $aux] {^(rt|ct)[0-9]+$}]
    if {[llength $clock_names] == 0 || [llength $data_names] == 0} {
        error "dac: the auxiliary record has no latch clocks or data lines"
    }
    set high [tcl::mathfunc::max {*}[wave::column $aux [lindex $clock_names 0]]]
    set threshold [expr {0.5 * $high}]

    set period [expr {[lindex $clock_rises 1] - [lindex $clock_rises 0]}]
    set worst {}
    foreach rise $clock_rises {
        set close {}
        foreach name $clock_names {
            foreach time [wave::crossings $times [wave::column $aux $name] $threshold rise] {
                if {$time > $rise && $time < $rise + 0.5 * $period} {
                    if {$close eq {} || $time > $close} {
                        set close $time
                    }
                }
            }
        }
        if {$close eq {}} {
            error "dac: no latch clock rise after the CLK rise at $rise"
        }
        set first {}
        foreach name $data_names {
            set column [wave::column $aux $name]
            foreach direction {rise fall} {
                foreach time [wave::crossings $times $column $threshold $direction] {
                    if {$time > $rise && $time < $rise + 0.5 * $period} {
                        if {$first eq {} || $time < $first} {
                            set first $time
                        }
                    }
                }
            }
        }
        if {$first ne {}} {
            set margin [expr {$first - $close}]
            if {$worst eq {} || $margin < $worst} {
                set worst $margin
            }
        }
    }
    if {$worst eq {}} {
        error "dac: no data line changed in the record"
    }
    return $worst
}

# Largest drop of VSWH within a period after a full-scale step, from its level before the edge.
proc dac::droop {aux samples} {
    variable codes
    variable window
    set times [wave::column $aux time]
    set vswh [wave::column $aux vswh]
    set worst {}
    set count [llength $samples]
    for {set index 1} {$index < $count} {incr index} {
        set before [dict get [lindex $samples [expr {$index - 1}]] code]
        set sample [lindex $samples $index]
        if {abs([dict get $sample code] - $before) != $codes} {
            continue
        }
        set edge [dict get $sample edge]
        set next [dict get $sample next]
        set level [wave::mean $times $vswh [expr {$edge - $window}] $edge]
        set lowest $level
        foreach time $times value $vswh {
            if {$time > $edge && $time < $next && $value < $lowest} {
                set lowest $value
            }
        }
        set drop [expr {$level - $lowest}]
        if {$worst eq {} || $drop > $worst} {
            set worst $drop
        }
    }
    if {$worst eq {}} {
        error "dac: no full-scale step for the VSWH droop"
    }
    return $worst
}

# Mean supply power in mW over the span where the sine marker is high, for each supply column.
proc dac::power {table supplies} {
    set times [wave::column $table time]
    set marker [wave::column $table sine]
    set start [wave::crossings $times $marker 0.5 rise]
    set stop [wave::crossings $times $marker 0.5 fall]
    if {[llength $start] != 1 || [llength $stop] != 1} {
        error "dac: the sine marker must rise and fall once"
    }
    set result {}
    foreach supply $supplies {
        lappend result [expr {1e3 * [wave::mean $times [wave::column $table $supply] $start $stop]}]
    }
    return $result
}

proc dac::main {folder} {
    set table [wave::read [file join $folder dac.txt]]
    set aux [wave::read [file join $folder dac_aux.txt]]
    set samples [dac::samples $table]
    set rises [dict get [dac::edges $table] rises]

    puts [format "error_lsb = %.5f" [dac::error_lsb $samples]]
    puts [format "settle_ns = %.4f" [expr {1e9 * [dac::settle $table $samples]}]]
    puts [format "hold_ns = %.4f" [expr {1e9 * [dac::hold $aux $rises]}]]
    puts [format "vswh_droop_mv = %.3f" [expr {1e3 * [dac::droop $aux $samples]}]]
    lassign [dac::power [wave::read [file join $folder dac_power.txt]] {analog latch digital}] \
        analog latch digital
    puts [format "power_mw = %.4f" [expr {$analog + $latch}]]
    puts [format "power_vccd_mw = %.4f" $digital]
    puts "codes_converted = [llength $samples]"
}

if {[wave::is_main [info script]]} {
    wave::main dac dac::main
}
