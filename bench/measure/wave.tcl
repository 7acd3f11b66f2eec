# Waveform tables written by ngspice's wrdata (wr_singlescale, wr_vecnames)

package provide savtx::wave 1.0

namespace eval wave {
    namespace export read column at mean
}

# READ
# Returns a dict: column name -> list of values. Every row must be complete and numeric.
proc wave::read {path} {
    if {![file readable $path]} {
        error "wave: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2} {
        error "wave: $path holds no data rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        error "wave: $path has no header of vector names"
    }
    foreach name $names {
        dict set table $name {}
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "wave: $path row $row has [llength $values] fields, expected [llength $names]"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "wave: $path row $row field $name is not a number: $value"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

proc wave::column {table name} {
    if {![dict exists $table $name]} {
        error "wave: no column $name (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# SAMPLING
# Linear interpolation of y(x) at x0; x must rise and x0 must lie inside.
proc wave::at {xs ys x0} {
    set n [llength $xs]
    if {$n == 0 || $x0 < [lindex $xs 0] || $x0 > [lindex $xs end]} {
        error "wave: $x0 lies outside the record"
    }
    set low 0
    set high [expr {$n - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x1 [lindex $xs $low]
    set x2 [lindex $xs $high]
    set y1 [lindex $ys $low]
    set y2 [lindex $ys $high]
    if {$x2 == $x1} {
        return $y2
    }
    return [expr {$y1 + double($y2 - $y1) * ($x0 - $x1) / ($x2 - $x1)}]
}

# Time average of y over [from, to], trapezoidal on the record's own points.
proc wave::mean {xs ys from to} {
    if {$to <= $from} {
        error "wave: empty window $from to $to"
    }
    set area 0.0
    set previous_x $from
    set previous_y [wave::at $xs $ys $from]
    foreach x $xs y $ys {
        if {$x <= $from} {
            continue
        }
        if {$x >= $to} {
            break
        }
        set area [expr {$area + 0.5 * ($y + $previous_y) * ($x - $previous_x)}]
        set previous_x $x
        set previous_y $y
    }
    set end_y [wave::at $xs $ys $to]
    set area [expr {$area + 0.5 * ($end_y + $previous_y) * ($to - $previous_x)}]
    return [expr {$area / ($to - $from)}]
}

# CROSSINGS
# Times at which y crosses level in the given direction (rise or fall), interpolated.
proc wave::crossings {xs ys level direction} {
    if {$direction ni {rise fall}} {
        error "wave: direction must be rise or fall, not $direction"
    }
    set times {}
    set previous_x [lindex $xs 0]
    set previous_y [lindex $ys 0]
    foreach x [lrange $xs 1 end] y [lrange $ys 1 end] {
        set up [expr {$previous_y < $level && $y >= $level}]
        set down [expr {$previous_y > $level && $y <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend times [expr {$previous_x + double($level - $previous_y) * ($x - $previous_x) / ($y - $previous_y)}]
        }
        set previous_x $x
        set previous_y $y
    }
    return $times
}

# Last time in [from, to] at which y lies farther than band from target, interpolated to the
# band's edge; returns from when y stays inside.
proc wave::last_outside {xs ys from to target band} {
    set last $from
    set previous_x {}
    set previous_y {}
    foreach x $xs y $ys {
        if {$x < $from} {
            set previous_x $x
            set previous_y $y
            continue
        }
        if {$x > $to} {
            break
        }
        set distance [expr {abs($y - $target)}]
        if {$distance > $band} {
            set last $x
            set last_y $y
            set outside 1
        } elseif {[info exists outside] && $outside} {
            # crossing back into the band between the last outside point and this one
            set edge [expr {$last_y > $target ? $target + $band : $target - $band}]
            set last [expr {$last + double($edge - $last_y) * ($x - $last) / ($y - $last_y)}]
            set outside 0
        }
    }
    return $last
}

# SCRIPT ENTRY
# Runs command with the run folder (first argument, else SIGNOFF_DIR); any error exits non-zero.
proc wave::main {name command} {
    global argv env
    if {[llength $argv] > 0} {
        set folder [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr "$name: no run folder (argument or SIGNOFF_DIR)"
        exit 2
    }
    if {[catch {{*}$command $folder} message]} {
        puts stderr $message
        exit 1
    }
}

proc wave::is_main {script} {
    global argv0
    return [expr {[info exists argv0] && [file normalize $argv0] eq [file normalize $script]}]
}
