set folder [file dirname [file normalize [info script]]]
set pi [expr {acos(-1)}]

proc write_table {path names rows} {
    set channel [open $path w]
    puts $channel " [join $names {  }]"
    foreach row $rows {
        set fields {}
        foreach value $row {
            lappend fields [format "%.10e" $value]
        }
        puts $channel " [join $fields {  }]"
    }
    close $channel
}

# Unit step response of a second-order system whose overshoot is the given fraction.
proc second_order {overshoot t} {
    global pi
    if {$t <= 0} {
        return 0.0
    }
    set damping [expr {-log($overshoot) / sqrt($pi * $pi + log($overshoot) ** 2)}]
    set natural [expr {2 * $pi * 2e6}]
    set damped [expr {$natural * sqrt(1 - $damping ** 2)}]
    return [expr {1 - exp(-$damping * $natural * $t) * (cos($damped * $t)
        + $damping / sqrt(1 - $damping ** 2) * sin($damped * $t))}]
}

proc first_order {t} {
    if {$t <= 0} {
        return 0.0
    }
    return [expr {1 - exp(-$t / 100e-9)}]
}

# Ramp of 1 ns centred on the edge time.
proc ramp {t edge from to} {
    set fraction [expr {min(1.0, max(0.0, ($t - $edge + 0.5e-9) / 1e-9))}]
    return [expr {$from + ($to - $from) * $fraction}]
}

# REFERENCE STEPS
# Edges at 1 us and 3 us, record to 5 us, 5 ns points plus the edge corners.
proc refstep_case {name vref_levels current_levels first_shape second_shape {kick {}}} {
    global folder
    lassign $vref_levels v0 v1 v2
    lassign $current_levels i0 i1 i2
    set times {}
    for {set k 0} {$k <= 1000} {incr k} {
        lappend times [expr {$k * 5e-9}]
    }
    lappend times 0.9995e-6 1.0005e-6 2.9995e-6 3.0005e-6
    set times [lsort -real -unique $times]
    set rows {}
    foreach t $times {
        if {$t < 2e-6} {
            set vref [ramp $t 1e-6 $v0 $v1]
        } else {
            set vref [ramp $t 3e-6 $v1 $v2]
        }
        set current [expr {$i0 + ($i1 - $i0) * [{*}$first_shape [expr {$t - 1e-6}]]
            + ($i2 - $i1) * [{*}$second_shape [expr {$t - 3e-6}]]}]
        if {$kick ne ""} {
            set current [expr {$current + [apply $kick $t]}]
        }
        lappend rows [list $t $vref $current]
    }
    write_table [file join $folder $name] {time vref_volts reference_current} $rows
}

refstep_case refstep_up_worse.dat {0.40 0.44 0.40} {40e-6 44e-6 40e-6} {second_order 0.03} {second_order 0.01}
refstep_case refstep_down_worse.dat {0.40 0.44 0.40} {40e-6 44e-6 40e-6} {second_order 0.01} {second_order 0.03}
refstep_case refstep_down_first.dat {0.44 0.40 0.44} {44e-6 40e-6 44e-6} {second_order 0.04} {second_order 0.02}
refstep_case refstep_overdamped.dat {0.40 0.44 0.40} {40e-6 44e-6 40e-6} first_order first_order
refstep_case refstep_wrong_sign.dat {0.40 0.44 0.40} {40e-6 36e-6 40e-6} {second_order 0.03} {second_order 0.03}
refstep_case refstep_no_step.dat {0.40 0.40 0.40} {40e-6 40e-6 40e-6} first_order first_order
# No overshoot, but the current jumps 1 uA up at 3.0 us, halfway through the second VREF edge
# (2.9995 to 3.0005 us), as when the edge couples into the reference gate. It belongs to the second
# step, whose own direction is down, so neither step overshoots.
refstep_case refstep_next_edge_kick.dat {0.40 0.44 0.40} {40e-6 44e-6 40e-6} first_order first_order \
    {{t} {expr {abs($t - 3e-6) < 1e-12 ? 1e-6 : 0.0}}}

# SUPPLY RAMPS
# 0 to 1.8 V in 10 us, then 10 us at 1.8 V; 1 us points on the ramp, 20 ns after it.
proc startup_case {name target current_after} {
    global folder
    set rows {}
    for {set k 0} {$k < 10} {incr k} {
        set t [expr {$k * 1e-6}]
        lappend rows [list $t [expr {0.18e6 * $t}] [expr {$k < 7 ? 0.0 : 50e-6}] $target]
    }
    for {set k 0} {$k <= 500} {incr k} {
        set t [expr {10e-6 + $k * 20e-9}]
        lappend rows [list $t 1.8 [apply $current_after [expr {$t - 10e-6}]] $target]
    }
    write_table [file join $folder $name] {time supply reference_current target_current_wave} $rows
}

# From 52 uA down to 40 uA with 1 us: leaves the 1% band at ln(30) us = 3.401 us.
set settling {{t} {expr {40e-6 + 12e-6 * exp(-$t / 1e-6)}}}
startup_case startup_settles.dat 40e-6 $settling

# As above, with a triangle of 1 uA from 5.0 to 5.2 us after the ramp, on top of the tail of the
# settling: the last exit from the band is at 5.167 us.
startup_case startup_late_glitch.dat 40e-6 {{t} {
    set base [expr {40e-6 + 12e-6 * exp(-$t / 1e-6)}]
    if {$t > 5.0e-6 && $t < 5.2e-6} {
        set base [expr {$base + 1e-6 * (1 - abs($t - 5.1e-6) / 0.1e-6)}]
    }
    return $base
}}

startup_case startup_stuck_high.dat 40e-6 {{t} {expr {160e-6}}}
startup_case startup_stuck_zero.dat 40e-6 {{t} {expr {0.0}}}

# Settles to 40 uA while the deck's target is 20 uA: must fail.
startup_case startup_other_target.dat 20e-6 $settling

# Half the current and half the target: reads like startup_settles.dat.
startup_case startup_half_target.dat 20e-6 {{t} {expr {20e-6 + 6e-6 * exp(-$t / 1e-6)}}}
