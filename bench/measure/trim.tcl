# I/Q trim search on a DC slice of the pair: full-scale voltage of each channel at every trim code,
# the codes a tester would set at 27 C and 1.8 V, their drift, and the model's image with them

set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here image.tcl]

namespace eval trim {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable codes 64
    variable middle 32
    variable units 127
    variable channels {i q}
    variable trim_temperature 27
    variable trim_supply 1.8
    variable candidates 5        ;# codes of each channel nearest the common target
    variable fullscale_limit 0.1 ;# percent
    variable tone_limit 0.2      ;# percent, 60 dB of image
    # The slice has no clocked step, so the pair model takes the one-channel model's tt figures
    # (model bench, CI run of bd96a3b) for both channels; the image reads settled samples.
    variable tau 0.49e-9
    variable delay 0.63e-9
}

# CONDITIONS
# The search at 27 C and 1.8 V, then the corner's own temperature and supply, then the other end of
# the temperature range at the corner's supply.
proc trim::conditions {temperature supply} {
    variable trim_temperature
    variable trim_supply
    foreach value [list $temperature $supply] {
        if {![string is double -strict $value]} {
            error "trim: corner temperature or supply '$value' is not a number"
        }
    }
    set other [expr {$temperature > $trim_temperature ? -40 : 85}]
    return [list search $trim_temperature $trim_supply corner $temperature $supply \
        other $other $supply]
}

# DECK
proc trim::vectors {} {
    variable channels
    variable units
    set names {}
    foreach channel $channels {
        lappend names i(vreturnp_$channel) i(vreturnn_$channel) v(outp_$channel) v(outn_$channel)
        for {set k 0} {$k < $units} {incr k} {
            lappend names v.xchan_$channel.vs$k#branch
        }
    }
    return $names
}

proc trim::deck {folder name lines} {
    variable root
    global env

    set channel [open [file join $root bench trim.sp] r]
    set text [read $channel]
    close $channel
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set text [string map [list \$ROOT $root \$PDK_ROOT $pdk_root SWEEPS [join $lines \n]] $text]

    foreach {file content} [list $name $text trim_flags.cmd "*ng_script" \
            .spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"] {
        set channel [open [file join $folder $file] w]
        puts $channel $content
        close $channel
    }
}

# One condition's lines: temperature, both supplies, a sweep of I's code from first to last, and the
# record.
proc trim::condition_lines {label temperature supply first last} {
    list "option temp=$temperature" "alter vdda dc=$supply" "alter vddl dc=$supply" \
        "dc vcode $first $last 1" "wrdata trim_$label.txt [join [trim::vectors]]"
}

proc trim::simulate {folder name} {
    set log [file join $folder [file rootname $name].log]
    file delete $log
    model::call_in $folder $log ngspice -b $name
}

# RECORDS
# One sweep's table: per channel the full-scale voltage at every code and, at every code, the 127
# unit currents. The full-scale voltage is the differential span from code 0 to code 127, the
# steered current times both loads, each load read as V / I at the slice's split.
proc trim::sweep {path {first 0} {count 64}} {
    variable channels
    variable units
    set table [wave::read $path]
    set sweep [wave::column $table v-sweep]
    set codes [llength $sweep]
    if {$codes != $count} {
        error "trim: $path holds $codes codes, expected $count"
    }
    set expected $first
    foreach code $sweep {
        if {abs($code - $expected) > 1e-6} {
            error "trim: $path steps the code out of order at $code"
        }
        incr expected
    }
    set result {}
    foreach channel $channels {
        set fullscale {}
        foreach into_p [wave::column $table i(vreturnp_$channel)] into_n [wave::column $table i(vreturnn_$channel)] \
                outp [wave::column $table v(outp_$channel)] outn [wave::column $table v(outn_$channel)] {
            if {$into_p <= 0 || $into_n <= 0 || $outp <= 0 || $outn <= 0} {
                error "trim: channel $channel carries no current into a load in $path"
            }
            lappend fullscale [expr {($into_p + $into_n) * ($outp / $into_p + $outn / $into_n)}]
        }
        set columns {}
        for {set k 0} {$k < $units} {incr k} {
            lappend columns [wave::column $table v.xchan_$channel.vs$k#branch]
        }
        set unit_currents {}
        set tone {}
        for {set code 0} {$code < $codes} {incr code} {
            set currents [lmap column $columns {lindex $column $code}]
            lappend unit_currents $currents
            set loads [expr {([lindex [wave::column $table v(outp_$channel)] $code] / [lindex [wave::column $table i(vreturnp_$channel)] $code])
                + ([lindex [wave::column $table v(outn_$channel)] $code] / [lindex [wave::column $table i(vreturnn_$channel)] $code])}]
            lappend tone [expr {[trim::tone_current $currents] * $loads}]
        }
        dict set result $channel [dict create fullscale $fullscale tone $tone units $unit_currents \
            load_p [lmap v [wave::column $table v(outp_$channel)] i [wave::column $table i(vreturnp_$channel)] {expr {$v / $i}}] \
            load_n [lmap v [wave::column $table v(outn_$channel)] i [wave::column $table i(vreturnn_$channel)] {expr {$v / $i}}] \
            outp [wave::column $table v(outp_$channel)] outn [wave::column $table v(outn_$channel)]]
    }
    return $result
}

# Unit currents weighted as a full-scale sine code uses them: unit k is on while the code exceeds
# k, and a unit that switches where the sine stands at x carries sqrt(1 - x^2) of its current into
# the fundamental. The sum is the fundamental's amplitude over 2 / pi.
proc trim::tone_current {currents} {
    set count [llength $currents]
    if {$count < 2} {
        error "trim: [llength $currents] unit currents"
    }
    set middle [expr {0.5 * ($count - 1)}]
    set half [expr {0.5 * $count}]
    set sum 0.0
    set k 0
    foreach current $currents {
        set x [expr {($k - $middle) / $half}]
        set sum [expr {$sum + $current * sqrt(1.0 - $x * $x)}]
        incr k
    }
    return $sum
}

# FIGURES
# Difference of two full-scale voltages in percent of their mean.
proc trim::difference_pct {first second} {
    set mean [expr {0.5 * ($first + $second)}]
    if {$mean <= 0} {
        error "trim: no full scale to compare"
    }
    return [expr {100.0 * abs($first - $second) / $mean}]
}

# Steps of one channel's transfer in percent of its mid-code full scale.
proc trim::steps_pct {fullscale} {
    variable middle
    set reference [lindex $fullscale $middle]
    if {$reference eq "" || $reference <= 0} {
        error "trim: no mid-code full scale"
    }
    set steps {}
    foreach low [lrange $fullscale 0 end-1] high [lrange $fullscale 1 end] {
        lappend steps [expr {100.0 * ($high - $low) / $reference}]
    }
    return $steps
}

# The smaller of the two half spans, below and above mid code, in percent.
proc trim::span_pct {fullscale} {
    variable middle
    set reference [lindex $fullscale $middle]
    set below [expr {100.0 * ($reference - [lindex $fullscale 0]) / $reference}]
    set above [expr {100.0 * ([lindex $fullscale end] - $reference) / $reference}]
    return [expr {min($below, $above)}]
}

# SEARCH
# As a tester would: both channels aim at the mean of their untrimmed full scales, and of each
# channel's few codes nearest that target the pair is set that keeps two differences smallest
# against their limits: the full-scale voltage (0.1 %) and the gain that a full-scale tone sees
# (0.2 %, an image of 60 dB). The two gains differ by the channels' own linearity, which the trim
# cannot move, so matching the full scale alone can leave the tone's gain 0.2 % apart.
proc trim::nearest {fullscale target count} {
    set order [lsort -real -indices [lmap value $fullscale {expr {abs($value - $target)}}]]
    return [lrange $order 0 [expr {$count - 1}]]
}

proc trim::search {fullscale_i fullscale_q tone_i tone_q} {
    variable middle
    variable candidates
    variable fullscale_limit
    variable tone_limit
    foreach list [list $fullscale_q $tone_i $tone_q] {
        if {[llength $list] != [llength $fullscale_i] || [llength $fullscale_i] <= $middle} {
            error "trim: transfers of [llength $fullscale_i] and [llength $list] codes"
        }
    }
    set target [expr {0.5 * ([lindex $fullscale_i $middle] + [lindex $fullscale_q $middle])}]
    # Scores within a millionth are ties; the pair nearer the target wins them.
    set best {}
    foreach code_i [trim::nearest $fullscale_i $target $candidates] {
        foreach code_q [trim::nearest $fullscale_q $target $candidates] {
            set value_i [lindex $fullscale_i $code_i]
            set value_q [lindex $fullscale_q $code_q]
            set score [expr {max([trim::difference_pct $value_i $value_q] / $fullscale_limit,
                [trim::difference_pct [lindex $tone_i $code_i] [lindex $tone_q $code_q]] / $tone_limit)}]
            set away [expr {abs($value_i - $target) + abs($value_q - $target)}]
            if {$best eq "" || $score < [lindex $best 2] - 1e-6
                    || ($score <= [lindex $best 2] + 1e-6 && $away < [lindex $best 3])} {
                set best [list $code_i $code_q $score $away]
            }
        }
    }
    return [lrange $best 0 1]
}

# MODEL PARAMETERS
# One channel at one code, in the form that the model reads. The slice reads no output
# conductance, so the model runs with none; the units' side voltage is the mean of the two loads.
proc trim::write_parameters {path record code} {
    variable tau
    variable delay
    set outp [lindex [dict get $record outp] $code]
    set outn [lindex [dict get $record outn] $code]
    set channel [open $path w]
    puts $channel [format "read_voltage %.9e" [expr {0.5 * ($outp + $outn)}]]
    puts $channel [format "conductance %.9e" 0.0]
    puts $channel [format "load_p %.9e" [lindex [dict get $record load_p] $code]]
    puts $channel [format "load_n %.9e" [lindex [dict get $record load_n] $code]]
    puts $channel [format "tau %.9e" $tau]
    puts $channel [format "delay %.9e" $delay]
    set k 0
    foreach current [lindex [dict get $record units] $code] {
        puts $channel [format "unit %d %.9e" $k $current]
        incr k
    }
    close $channel
}

# Whether the run draws mismatch: the kit's switch in the header that signoff writes.
proc trim::mismatch {header} {
    set channel [open $header r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line {^\.param\s+mc_mm_switch\s*=\s*([01])\s*$} $text -> value]} {
        error "trim: $header does not set MC_MM_SWITCH"
    }
    return $value
}

# RUN
proc trim::main {folder} {
    variable middle
    variable codes
    variable trim_temperature
    variable trim_supply
    global env

    foreach name {SIGNOFF_TEMP SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "trim: $name is not set"
        }
    }
    set conditions [trim::conditions $env(SIGNOFF_TEMP) $env(SIGNOFF_VDD)]

    # SEARCH AT THE TRIM TEMPERATURE
    trim::deck $folder trim_search.sp \
        [trim::condition_lines search $trim_temperature $trim_supply 0 [expr {$codes - 1}]]
    trim::simulate $folder trim_search.sp
    set search [trim::sweep [file join $folder trim_search.txt]]
    set fullscale_i [dict get $search i fullscale]
    set fullscale_q [dict get $search q fullscale]
    set tone_i [dict get $search i tone]
    set tone_q [dict get $search q tone]
    lassign [trim::search $fullscale_i $fullscale_q $tone_i $tone_q] code_i code_q
    set steps [concat [trim::steps_pct $fullscale_i] [trim::steps_pct $fullscale_q]]

    puts [format "iq_untrimmed_pct = %.5f" [trim::difference_pct [lindex $fullscale_i $middle] [lindex $fullscale_q $middle]]]
    puts [format "iq_trim_pct = %.5f" [trim::difference_pct [lindex $fullscale_i $code_i] [lindex $fullscale_q $code_q]]]
    puts [format "iq_trim_tone_pct = %.5f" [trim::difference_pct [lindex $tone_i $code_i] [lindex $tone_q $code_q]]]
    puts [format "iq_trim_step_pct = %.5f" [tcl::mathfunc::max {*}$steps]]
    puts [format "iq_trim_least_step_pct = %.5f" [tcl::mathfunc::min {*}$steps]]
    puts [format "iq_trim_span_pct = %.4f" [expr {min([trim::span_pct $fullscale_i], [trim::span_pct $fullscale_q])}]]
    puts "trim_code_i = $code_i"
    puts "trim_code_q = $code_q"

    # HELD CODES
    # One point a condition, I at its code and Q at its own through the offset.
    set lines [list "alter voffset dc=[expr {$code_q - $code_i}]"]
    foreach {label temperature supply} [lrange $conditions 3 end] {
        lappend lines {*}[trim::condition_lines $label $temperature $supply $code_i $code_i]
    }
    trim::deck $folder trim_held.sp $lines
    trim::simulate $folder trim_held.sp
    set drift 0.0
    foreach {label temperature supply} [lrange $conditions 3 end] {
        set held [trim::sweep [file join $folder trim_$label.txt] $code_i 1]
        dict set records $label $held
        set left [trim::difference_pct [lindex [dict get $held i fullscale] 0] [lindex [dict get $held q fullscale] 0]]
        puts [format "iq_held_%s_pct = %.5f" $label $left]
        set drift [expr {max($drift, $left)}]
    }
    puts [format "iq_drift_pct = %.5f" $drift]

    # IMAGE ON THE MODEL
    # Without mismatch the two channels are the same circuit at the same code, and their image is
    # zero to the last digit of the parameter files.
    if {![trim::mismatch [file join $folder header.spice]]} {
        puts "trim: no image without mismatch, the channels are identical"
        return
    }
    foreach label {search corner} figure {image_trim_db image_db} {
        if {$label eq "search"} {
            set record $search
            set at_i $code_i
            set at_q $code_q
        } else {
            set record [dict get $records corner]
            set at_i 0
            set at_q 0
        }
        set parameters_i [file join $folder trim_${label}_i.par]
        set parameters_q [file join $folder trim_${label}_q.par]
        trim::write_parameters $parameters_i [dict get $record i] $at_i
        trim::write_parameters $parameters_q [dict get $record q] $at_q
        puts [format "%s = %.3f" $figure [image::run [file join $folder image_$label] $parameters_i $parameters_q]]
    }
}

if {[wave::is_main [info script]]} {
    wave::main trim trim::main
}
