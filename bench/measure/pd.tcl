source [file join [file dirname [file normalize [info script]]] wave.tcl]
source [file join [file dirname [file normalize [info script]]] liberty.tcl]

namespace eval pd {}

# PD EDGES
# Rising and falling crossings of half the PD level. The record starts in power-down, wakes, and
# then holds three pulses, each followed by a wake: four falls and three rises, alternating.
proc pd::edges {times levels} {
    set high [tcl::mathfunc::max {*}$levels]
    set low [tcl::mathfunc::min {*}$levels]
    if {$high - $low < 0.5} {
        error "PD never switches: it stays between $low and $high V"
    }
    set middle [expr {($high + $low) / 2.0}]
    if {[lindex $levels 0] < $middle} {
        error "the record does not start in power-down"
    }
    set falls [wave::crossings $times $levels $middle fall]
    set rises [wave::crossings $times $levels $middle rise]
    if {[llength $falls] != 4 || [llength $rises] != 3} {
        error "expected 4 falling and 3 rising PD edges, found [llength $falls] and [llength $rises]"
    }
    foreach rise $rises fall [lrange $falls 1 end] previous [lrange $falls 0 2] {
        if {!($previous < $rise && $rise < $fall)} {
            error "PD edges do not alternate"
        }
    }
    return [list $falls $rises]
}

# Pulse width in microseconds as a figure name: 20, 1 and 0.1 us give pd20, pd1 and pd0p1.
proc pd::pulse_name {width} {
    set tenths [expr {round($width * 1e7)}]
    if {$tenths < 1} {
        error [format "a PD pulse of %.3g us is shorter than 0.1 us" [expr {$width * 1e6}]]
    }
    return pd[string map {. p} [format %g [expr {$tenths / 10.0}]]]
}

# Largest distance of y from target over [from, to], the window's ends interpolated.
proc pd::largest_deviation {xs ys from to target} {
    set largest [expr {max(abs([wave::at $xs $ys $from] - $target), abs([wave::at $xs $ys $to] - $target))}]
    foreach x $xs y $ys {
        if {$x > $from && $x < $to} {
            set largest [expr {max($largest, abs($y - $target))}]
        }
    }
    return $largest
}

# MEASURE
# The full-scale target is the row current just before the first pulse, after the bias has run
# for the record's first wake; it must hold within 0.1 % over the microsecond before that pulse,
# so a drifting bias cannot set it. A wake lasts from PD falling to the last time the row current
# lies outside 1 % of the target before PD rises again or the record ends, and must end inside.
proc pd::measure {path} {
    set table [wave::read $path]
    set times [wave::column $table time]
    set levels [wave::column $table pd_volts]
    set row [wave::column $table row_current]
    set supplies {}
    foreach name {vdda_current vddl_current vccd_current} {
        lappend supplies [wave::column $table $name]
    }
    lassign [pd::edges $times $levels] falls rises
    set end [lindex $times end]

    set first_rise [lindex $rises 0]
    set settle_from [expr {$first_rise - 1e-6}]
    if {$settle_from < [lindex $falls 0]} {
        error "the bias runs for less than 1 us before the first pulse"
    }
    set target [wave::at $times $row [expr {$first_rise - 10e-9}]]
    if {$target <= 0} {
        error [format "the row carries no current before the first pulse: %.4g uA" [expr {$target * 1e6}]]
    }
    if {[pd::largest_deviation $times $row $settle_from $first_rise $target] > 1e-3 * $target} {
        error [format "the row current still moves by more than 0.1 %% before the first pulse (%.4g uA)" \
            [expr {$target * 1e6}]]
    }

    # Current 20 us after PD rises, averaged over the last microsecond of the first pulse.
    set read_to [expr {$first_rise + 20e-6}]
    if {$read_to > [lindex $falls 1] + 1e-9} {
        error "the first pulse is shorter than 20 us"
    }
    set read_to [expr {min($read_to, [lindex $falls 1])}]
    set read_from [expr {$read_to - 1e-6}]
    set result [dict create target_ua [expr {$target * 1e6}]]
    set total 0.0
    foreach name {vdda vddl vccd} wave $supplies {
        set current [wave::mean $times $wave $read_from $read_to]
        dict set result pd_${name}_ua [expr {$current * 1e6}]
        set total [expr {$total + $current}]
    }
    dict set result pd_current_ua [expr {$total * 1e6}]
    set asleep [wave::at $times $row [lindex $falls 1]]
    if {$asleep > 0.01 * $target} {
        error [format "power-down leaves %.4g uA in the row, more than 1 %% of %.4g uA" \
            [expr {$asleep * 1e6}] [expr {$target * 1e6}]]
    }

    set band [expr {0.01 * $target}]
    set worst {}
    set names {}
    foreach rise $rises fall [lrange $falls 1 end] next [concat [lrange $rises 1 end] $end] {
        set name [pd::pulse_name [expr {$fall - $rise}]]
        if {$name in $names} {
            error "two PD pulses of the same width ($name)"
        }
        lappend names $name
        set last_value [wave::at $times $row $next]
        if {abs($last_value - $target) > $band} {
            error [format "after the %s pulse the row ends at %.4g uA, not within 1 %% of %.4g uA" \
                $name [expr {$last_value * 1e6}] [expr {$target * 1e6}]]
        }
        set wake [expr {[wave::last_outside $times $row $fall $next $target $band] - $fall}]
        dict set result wake_${name}_us [expr {$wake * 1e6}]
        if {$worst eq "" || $wake > $worst} {
            set worst $wake
        }
    }
    dict set result wake_us [expr {$worst * 1e6}]
    return $result
}

proc pd::main {folder} {
    set path [file join $folder pd.dat]
    if {[file isdirectory $folder] == 0} {
        set path $folder
    }
    set result [pd::measure $path]
    foreach name [lsort [dict keys $result]] {
        puts [format "%s = %.4f" $name [dict get $result $name]]
    }

    # The co-simulated decoder draws no current, so a run prints its leakage from the kit's Liberty
    # at the corner beside the simulated current.
    if {[file isdirectory $folder]} {
        global env
        foreach name {SIGNOFF_PROCESS SIGNOFF_TEMP SIGNOFF_VDD} {
            if {![info exists env($name)]} {
                error "pd: $name is not set, so the decoder's leakage has no corner"
            }
        }
        set leakage [liberty::decoder_leakage_ua $env(SIGNOFF_PROCESS) $env(SIGNOFF_TEMP) \
            $env(SIGNOFF_VDD) [file join $folder liberty]]
        puts [format "decoder_leakage_ua = %.6f" [dict get $leakage current_ua]]
        puts "decoder_cells = [dict get $leakage cells]"
        puts "decoder_liberty_temp_c = [dict get $leakage temp]"
        puts "decoder_liberty_vdd = [dict get $leakage vdd]"
    }
}

if {[wave::is_main [info script]]} {
    wave::main pd pd::main
}
