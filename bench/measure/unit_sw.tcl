# Unit switch cell: clock-to-switch delay and the level at which the switch gates cross

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval unit_sw {
    variable columns {v(clkl) v(ra) v(rb) v(cb) gp gn v(s) v(outp) v(outn)}
}

# The cell is on when RB is high, or RA and CB are.
proc unit_sw::selected {table time threshold} {
    set times [wave::column $table time]
    foreach line {ra rb cb} {
        set $line [expr {[wave::at $times [wave::column $table v($line)] $time] > $threshold}]
    }
    return [expr {$rb || ($ra && $cb)}]
}

# GP below GN is on. The output whose load carries the unit must agree.
proc unit_sw::state {table time} {
    set times [wave::column $table time]
    set gap [expr {[wave::at $times [wave::column $table gp] $time] - [wave::at $times [wave::column $table gn] $time]}]
    set steered [expr {[wave::at $times [wave::column $table v(outp)] $time] - [wave::at $times [wave::column $table v(outn)] $time]}]
    if {$gap == 0.0 || $steered == 0.0} {
        error "unit_sw: switch gates or outputs level at [format %.3f [expr {1e9 * $time}]] ns"
    }
    if {($gap < 0.0) != ($steered > 0.0)} {
        error "unit_sw: at [format %.3f [expr {1e9 * $time}]] ns the unit flows to OUT[expr {$steered > 0.0 ? "P" : "N"}] while GP is [expr {$gap < 0.0 ? "below" : "above"}] GN"
    }
    return [expr {$gap < 0.0}]
}

# EDGES
# Every falling edge of CLKL opens the latch. Between it and the next rising edge the gates must
# cross exactly once where the selection changed and never where it held.
proc unit_sw::measure {table} {
    variable columns
    foreach name [linsert $columns 0 time] {
        wave::column $table $name
    }
    set times [wave::column $table time]
    set clock [wave::column $table v(clkl)]
    set high [tcl::mathfunc::max {*}$clock]
    if {$high - [tcl::mathfunc::min {*}$clock] < 0.5} {
        error "unit_sw: CLKL does not switch"
    }
    set threshold [expr {0.5 * $high}]
    set falls [wave::crossings $times $clock $threshold fall]
    set rises [wave::crossings $times $clock $threshold rise]

    set gp [wave::column $table gp]
    set gn [wave::column $table gn]
    set gap {}
    foreach p $gp n $gn {
        lappend gap [expr {$p - $n}]
    }
    set s [wave::column $table v(s)]

    set state [unit_sw::state $table [lindex $times 0]]
    set edges {}
    foreach fall $falls {
        set end [lindex $times end]
        foreach rise $rises {
            if {$rise > $fall} {
                set end $rise
                break
            }
        }
        set wanted [unit_sw::selected $table $fall $threshold]
        set crossings {}
        foreach time [concat [wave::crossings $times $gap 0.0 rise] [wave::crossings $times $gap 0.0 fall]] {
            if {$time > $fall && $time <= $end} {
                lappend crossings $time
            }
        }
        set label [format "the edge at %.3f ns" [expr {1e9 * $fall}]]
        if {$wanted == $state && [llength $crossings] > 0} {
            error "unit_sw: the gates cross [llength $crossings] times after $label, where the cell holds its state"
        }
        if {$wanted != $state && [llength $crossings] != 1} {
            error "unit_sw: the gates cross [llength $crossings] times after $label, where the cell must switch once"
        }
        if {[unit_sw::state $table $end] != $wanted} {
            error "unit_sw: the cell is [expr {$wanted ? "off" : "on"}] at the end of $label"
        }
        if {$wanted != $state} {
            set crossing [lindex $crossings 0]
            set before [wave::at $times $s $fall]
            set excursion 0.0
            foreach time $times value $s {
                if {$time > $fall && $time <= $end} {
                    set excursion [expr {max($excursion, abs($value - $before))}]
                }
            }
            lappend edges [dict create on $wanted delay [expr {$crossing - $fall}] \
                level [wave::at $times $gp $crossing] excursion $excursion]
        }
        set state $wanted
    }

    set result {}
    foreach direction {on off} {
        set found [lmap edge $edges {expr {[dict get $edge on] == ($direction eq "on") ? $edge : [continue]}}]
        if {[llength $found] == 0} {
            error "unit_sw: the record holds no turn-$direction edge"
        }
        foreach name {delay level excursion} {
            dict set result ${name}_$direction [tcl::mathfunc::max {*}[lmap edge $found {dict get $edge $name}]]
        }
    }
    return $result
}

proc unit_sw::main {path} {
    if {[file isdirectory $path]} {
        set path [file join $path unit_sw.txt]
    }
    set result [unit_sw::measure [wave::read $path]]
    set delay_on [dict get $result delay_on]
    set delay_off [dict get $result delay_off]
    set level_on [dict get $result level_on]
    set level_off [dict get $result level_off]
    puts [format "delay_on_ns = %.4f" [expr {1e9 * $delay_on}]]
    puts [format "delay_off_ns = %.4f" [expr {1e9 * $delay_off}]]
    puts [format "delay_ns = %.4f" [expr {1e9 * max($delay_on, $delay_off)}]]
    puts [format "cross_on_v = %.4f" $level_on]
    puts [format "cross_off_v = %.4f" $level_off]
    puts [format "cross_v = %.4f" [expr {max($level_on, $level_off)}]]
    puts [format "s_step_mv = %.2f" [expr {1e3 * max([dict get $result excursion_on], [dict get $result excursion_off])}]]
}

if {[wave::is_main [info script]]} {
    wave::main unit_sw unit_sw::main
}
