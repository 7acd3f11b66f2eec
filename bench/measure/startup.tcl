source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval startup {}

# END OF THE RAMP
# First point where the supply is within 1e-5 of its final value.
proc startup::ramp_end {times supply} {
    set final [lindex $supply end]
    if {$final <= 0} {
        error "the supply never rises"
    }
    foreach t $times v $supply {
        if {abs($v - $final) <= 1e-5 * $final} {
            return $t
        }
    }
}

# READY TIME
# The target is the deck's own VREF / RSET. The reference counts as ready from the last time its
# current leaves the 1% band around that target, never from its own final value: a reference that
# never starts would otherwise read as settled.
proc startup::measure {path} {
    set table [wave::read $path]
    set times [wave::column $table time]
    set supply [wave::column $table supply]
    set currents [wave::column $table reference_current]
    set targets [wave::column $table target_current_wave]

    set target [lindex $targets 0]
    if {$target <= 0} {
        error "the target current is not positive: $target"
    }
    foreach value $targets {
        if {abs($value - $target) > 1e-9 * $target} {
            error "the target current changes during the run"
        }
    }
    set band [expr {0.01 * $target}]
    set ramp_end [startup::ramp_end $times $supply]

    set final [lindex $currents end]
    if {abs($final - $target) > $band} {
        error [format "the reference never reached %.4g uA within 1 %%: %.4g uA at the end of the run" \
            [expr {$target * 1e6}] [expr {$final * 1e6}]]
    }

    # Walk back from the end to the last point outside the band, then interpolate the crossing.
    set count [llength $times]
    set ready $ramp_end
    for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
        set t [lindex $times $index]
        if {$t < $ramp_end} {
            break
        }
        set error_now [expr {abs([lindex $currents $index] - $target)}]
        if {$error_now > $band} {
            set next [expr {$index + 1}]
            set t_next [lindex $times $next]
            set error_next [expr {abs([lindex $currents $next] - $target)}]
            set ready [expr {$t + ($error_now - $band) * ($t_next - $t) / ($error_now - $error_next)}]
            break
        }
    }
    return [dict create ready_us [expr {($ready - $ramp_end) * 1e6}] ramp_end_us [expr {$ramp_end * 1e6}] \
        final_ua [expr {$final * 1e6}]]
}

# One record a supply ramp. The deck writes startup_fast.dat (100 ns ramp) and startup_slow.dat
# (10 us ramp); each record's figures carry its name, and ready_us is the latest of them.
proc startup::main {argv} {
    if {[llength $argv] > 0} {
        set paths $argv
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set paths [list [file join $::env(SIGNOFF_DIR) startup_fast.dat] \
            [file join $::env(SIGNOFF_DIR) startup_slow.dat]]
    } else {
        error "no file given and SIGNOFF_DIR is not set"
    }
    set latest {}
    foreach path $paths {
        set name [regsub {^startup_} [file rootname [file tail $path]] {}]
        if {[catch {startup::measure $path} result]} {
            error "$name: $result"
        }
        puts [format "ramp_end_%s_us = %.3f" $name [dict get $result ramp_end_us]]
        puts [format "reference_final_%s_ua = %.4f" $name [dict get $result final_ua]]
        puts [format "ready_%s_us = %.3f" $name [dict get $result ready_us]]
        if {$latest eq "" || [dict get $result ready_us] > $latest} {
            set latest [dict get $result ready_us]
        }
    }
    puts [format "ready_us = %.3f" $latest]
}

if {[catch {startup::main $argv} message]} {
    puts stderr "startup: $message"
    exit 1
}
