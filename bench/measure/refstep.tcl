source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval refstep {}

# EDGES
# Times where VREF crosses the middle of its range, with the direction of each crossing.
proc refstep::edges {times volts} {
    set low [tcl::mathfunc::min {*}$volts]
    set high [tcl::mathfunc::max {*}$volts]
    if {$high - $low < 1e-3} {
        error "VREF holds still in the record: no step to measure"
    }
    set middle [expr {($low + $high) / 2.0}]
    set edges {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $volts 0]
    foreach t [lrange $times 1 end] v [lrange $volts 1 end] {
        if {($previous_v - $middle) * ($v - $middle) < 0 || ($v == $middle && $previous_v != $middle)} {
            set crossing [expr {$previous_t + ($middle - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
            lappend edges $crossing [expr {$v > $previous_v ? "up" : "down"}]
        }
        set previous_t $t
        set previous_v $v
    }
    if {[llength $edges] != 4} {
        error "expected one up and one down step of VREF, found [expr {[llength $edges] / 2}] edges"
    }
    if {[lindex $edges 1] eq [lindex $edges 3]} {
        error "both VREF steps go [lindex $edges 1]"
    }
    return $edges
}

# START OF AN EDGE
# The last record time before the crossing at which VREF still sits within 5% of the step of its
# level before the edge. A step's response is judged up to here: after it, the current answers the
# next edge, whose coupling through the op-amp's input pair can kick it either way.
proc refstep::edge_start {times volts crossing level step} {
    set start [lindex $times 0]
    foreach t $times v $volts {
        if {$t >= $crossing} {
            break
        }
        if {abs($v - $level) <= 0.05 * abs($step)} {
            set start $t
        }
    }
    return $start
}

# Extreme of the current between two times, on the record's own points.
proc refstep::extreme {times currents from to which} {
    set found {}
    foreach t $times i $currents {
        if {$t < $from || $t > $to} {
            continue
        }
        if {$found eq "" || ($which eq "max" ? $i > $found : $i < $found)} {
            set found $i
        }
    }
    return $found
}

# OVERSHOOT
# Settled levels are the means over the last tenth of each segment. The current must move with
# VREF, by a relative step within a factor of two of the relative VREF step.
proc refstep::measure {path} {
    set table [wave::read $path]
    set times [wave::column $table time]
    set volts [wave::column $table vref_volts]
    set currents [wave::column $table reference_current]

    lassign [refstep::edges $times $volts] first first_direction second second_direction
    set start [lindex $times 0]
    set end [lindex $times end]
    set bounds [list $start $first $second $end]
    set levels {}
    set vref_levels {}
    foreach from [lrange $bounds 0 end-1] to [lrange $bounds 1 end] {
        set window [expr {0.1 * ($to - $from)}]
        lappend levels [wave::mean $times $currents [expr {$to - $window}] $to]
        lappend vref_levels [wave::mean $times $volts [expr {$to - $window}] $to]
    }

    set result {}
    foreach index {0 1} direction [list $first_direction $second_direction] {
        set before [lindex $levels $index]
        set after [lindex $levels $index+1]
        set vref_before [lindex $vref_levels $index]
        set vref_after [lindex $vref_levels $index+1]
        set step [expr {$after - $before}]
        if {$before <= 0 || $after <= 0} {
            error "the reference current is not positive around the $direction step"
        }
        set relative_current [expr {$step / $before}]
        set relative_vref [expr {($vref_after - $vref_before) / $vref_before}]
        set ratio [expr {$relative_current / $relative_vref}]
        if {$ratio < 0.5 || $ratio > 2.0} {
            error [format "the reference current moved by %.2f%% for a %.2f%% VREF step" \
                [expr {100 * $relative_current}] [expr {100 * $relative_vref}]]
        }
        set from [lindex $bounds $index+1]
        set to [lindex $bounds $index+2]
        if {$index == 0} {
            set to [refstep::edge_start $times $volts $to $vref_after [expr {$vref_after - $vref_before}]]
        }
        if {$direction eq "up"} {
            set peak [refstep::extreme $times $currents $from $to max]
            set overshoot [expr {100.0 * ($peak - $after) / $step}]
        } else {
            set peak [refstep::extreme $times $currents $from $to min]
            set overshoot [expr {100.0 * ($after - $peak) / (-$step)}]
        }
        dict set result $direction $overshoot
    }
    return $result
}

proc refstep::main {argv} {
    if {[llength $argv] > 1} {
        error "usage: tclsh refstep.tcl ?FILE?"
    }
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) refstep.dat]
    } else {
        error "no file given and SIGNOFF_DIR is not set"
    }
    set result [refstep::measure $path]
    set up [dict get $result up]
    set down [dict get $result down]
    puts [format "overshoot_up_pct = %.3f" $up]
    puts [format "overshoot_down_pct = %.3f" $down]
    puts [format "overshoot_pct = %.3f" [expr {max($up, $down)}]]
}

if {[catch {refstep::main $argv} message]} {
    puts stderr "refstep: $message"
    exit 1
}
