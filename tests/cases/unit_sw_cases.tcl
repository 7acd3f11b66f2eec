# Writes the unit_sw_*.dat records that tests/unit_sw.test reads: tclsh tests/cases/unit_sw_cases.tcl
# Every waveform is piecewise linear and the record holds all of its corners, so the measure's
# linear interpolation returns the planted delays, levels and steps exactly.

set folder [file dirname [file normalize [info script]]]

set vddl 1.8
set vswh 0.94
set s_level 0.57
set load 0.127
set unit_drop 0.002 ;# 10 uA into 200 ohm
set fall_time 0.15e-9
set rise_time 0.30e-9

# 20 MHz clock, rising at 5 ns and falling at 30 ns, 100 ps edges
set falls {30e-9 80e-9 130e-9 180e-9 230e-9}
set rises {5e-9 55e-9 105e-9 155e-9 205e-9 255e-9}

proc ramp_pair {t level_from level_to width} {
    return [list [expr {$t - $width / 2}] $level_from [expr {$t + $width / 2}] $level_to]
}

# PIECEWISE LINEAR SIGNALS
# A signal is a flat list of time and value pairs in rising time.
proc value_at {signal t} {
    set previous_t {}
    foreach {x y} $signal {
        if {$t <= $x} {
            if {$previous_t eq {}} {
                return $y
            }
            return [expr {$previous_y + ($y - $previous_y) * ($t - $previous_t) / ($x - $previous_t)}]
        }
        set previous_t $x
        set previous_y $y
    }
    return $previous_y
}

# A line that steps from one level to another with a 200 ps edge at each given time.
proc stepped {start edges levels} {
    set signal [list 0.0 $start]
    set level $start
    foreach t $edges next $levels {
        lappend signal $t $level [expr {$t + 0.2e-9}] $next
        set level $next
    }
    return $signal
}

# EDGES
# One switching edge: CLKL falls at fall, and the gates cross delay later at level. The gate that
# falls takes fall_time for the whole swing and the one that rises takes rise_time. S moves by
# step, peaking at the crossing.
proc switching {on fall delay level step} {
    global vswh fall_time rise_time
    set crossing [expr {$fall + $delay}]
    set falling_start [expr {$crossing - ($vswh - $level) * $fall_time / $vswh}]
    set falling_end [expr {$crossing + $level * $fall_time / $vswh}]
    set rising_start [expr {$crossing - $level * $rise_time / $vswh}]
    set rising_end [expr {$crossing + ($vswh - $level) * $rise_time / $vswh}]
    set falling [list $falling_start $vswh $falling_end 0.0]
    set rising [list $rising_start 0.0 $rising_end $vswh]
    if {$on} {
        return [dict create on 1 crossing $crossing gp $falling gn $rising step $step]
    }
    return [dict create on 0 crossing $crossing gp $rising gn $falling step $step]
}

# RECORD
# edges: switching edges in time order. The cell starts off. options: swapped (outputs reversed),
# glitch (the gates cross and return after the first falling edge), clock (CLKL high throughout),
# garbled (a word in place of the tenth S value), end (last time in the record).
proc record {name columns edges data {options {}}} {
    global vddl vswh s_level load unit_drop falls rises folder

    set clock [list 0.0 0.0]
    set clock_edges {}
    foreach t $rises {
        lappend clock_edges [list $t rise]
    }
    foreach t $falls {
        lappend clock_edges [list $t fall]
    }
    foreach edge [lsort -real -index 0 $clock_edges] {
        lassign $edge t direction
        if {$direction eq "rise"} {
            lappend clock {*}[ramp_pair $t 0.0 $vddl 0.1e-9]
        } else {
            lappend clock {*}[ramp_pair $t $vddl 0.0 0.1e-9]
        }
    }
    if {[dict exists $options clock]} {
        set clock [list 0.0 $vddl]
    }

    set gp [list 0.0 $vswh]
    set gn [list 0.0 0.0]
    set s [list 0.0 $s_level]
    set outp [list 0.0 $load]
    set outn [list 0.0 [expr {$load + $unit_drop}]]
    if {[dict exists $options glitch]} {
        set t [expr {[lindex $falls 0] + 0.5e-9}]
        lappend gp $t $vswh [expr {$t + 0.3e-9}] 0.2 [expr {$t + 0.6e-9}] $vswh
        lappend gn $t 0.0 [expr {$t + 0.3e-9}] 0.4 [expr {$t + 0.6e-9}] 0.0
    }
    foreach edge $edges {
        set crossing [dict get $edge crossing]
        lappend gp {*}[dict get $edge gp]
        lappend gn {*}[dict get $edge gn]
        lappend s [expr {$crossing - 0.1e-9}] $s_level $crossing \
            [expr {$s_level + [dict get $edge step]}] [expr {$crossing + 0.2e-9}] $s_level
        set high [expr {$load + $unit_drop}]
        if {[dict get $edge on]} {
            lappend outp {*}[ramp_pair $crossing $load $high 0.1e-9]
            lappend outn {*}[ramp_pair $crossing $high $load 0.1e-9]
        } else {
            lappend outp {*}[ramp_pair $crossing $high $load 0.1e-9]
            lappend outn {*}[ramp_pair $crossing $load $high 0.1e-9]
        }
    }
    if {[dict exists $options swapped]} {
        lassign [list $outp $outn] outn outp
    }
    set signals [dict create v(clkl) $clock gp $gp gn $gn v(s) $s v(outp) $outp v(outn) $outn]
    foreach line {ra rb cb} {
        dict set signals v($line) [dict get $data $line]
    }

    set end [expr {[dict exists $options end] ? [dict get $options end] : 250e-9}]
    set times [list 0.0 $end]
    dict for {column signal} $signals {
        foreach {t value} $signal {
            if {$t < $end} {
                lappend times $t
            }
        }
    }
    set times [lsort -real -unique $times]

    set channel [open [file join $folder $name] w]
    puts $channel " [join [linsert $columns 0 time] {  }]"
    set count 0
    foreach t $times {
        incr count
        set row [list [format %.10e $t]]
        foreach column $columns {
            if {$column eq "v(s)" && $count == 10 && [dict exists $options garbled]} {
                lappend row oops
            } else {
                lappend row [format %.10e [value_at [dict get $signals $column] $t]]
            }
        }
        puts $channel " [join $row {  }]"
    }
    close $channel
}

set columns {v(clkl) v(ra) v(rb) v(cb) gp gn v(s) v(outp) v(outn)}

# Data as in bench/unit_sw.sp: on through CB at 80 ns, off at 130 ns, on through RB at 180 ns,
# off at 230 ns; the edge at 30 ns holds the cell off.
set data [dict create \
    ra [list 0.0 $vddl] \
    rb [stepped 0.0 {163e-9 213e-9} [list $vddl 0.0]] \
    cb [stepped 0.0 {63e-9 113e-9} [list $vddl 0.0]]]

# KNOWN ANSWERS
# The slower turn-on is the second and the higher turn-on crossing the first; the turn-off edges
# are the other way round, and S moves most at the first turn-off.
set known [list \
    [switching 1 80e-9 0.55e-9 0.30 -0.015] \
    [switching 0 130e-9 0.80e-9 0.10 0.025] \
    [switching 1 180e-9 0.65e-9 0.28 -0.010] \
    [switching 0 230e-9 0.70e-9 0.12 0.005]]
record unit_sw_known.dat $columns $known $data

# The worse of each figure sits at the other edge and in the other direction.
set reversed [list \
    [switching 1 80e-9 0.90e-9 0.15 0.030] \
    [switching 0 130e-9 0.50e-9 0.26 -0.008] \
    [switching 1 180e-9 0.85e-9 0.18 0.012] \
    [switching 0 230e-9 0.60e-9 0.22 -0.035]]
record unit_sw_reversed.dat $columns $reversed $data

# FAULTS AND BROKEN RECORDS
# The cell stays on after the edge at 130 ns that turns it off.
record unit_sw_stuck.dat $columns [list [lindex $known 0]] $data
record unit_sw_swapped.dat $columns $known $data {swapped 1}
record unit_sw_glitch.dat $columns $known $data {glitch 1}
record unit_sw_no_clock.dat $columns $known $data {clock 1}
record unit_sw_truncated.dat $columns [lrange $known 0 0] $data {end 120e-9}
record unit_sw_no_gn.dat [lsearch -all -inline -not $columns gn] $known $data
record unit_sw_garbled.dat $columns $known $data {garbled 1}
