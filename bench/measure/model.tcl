# Real-number model against the transistors: parameters from one transistor run, then the model's
# INL beside the transistors' and the model's spectrum

set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here linearity.tcl]
source [file join $here static.tcl]
package require math::fourier

namespace eval model {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable units 127
    variable window 2e-9        ;# averaging window before a clocked edge
    variable device {@m.xcore.xchan.xsw.xcell%d.xms%s.msky130_fd_pr__pfet_01v8_lvt[id]}
}

# TRANSISTOR DECK
# The bench deck with the project's paths and the unit-current vectors typed in.
proc model::deck {folder} {
    variable root
    variable units
    variable device
    global env

    set channel [open [file join $root bench model.sp] r]
    set text [read $channel]
    close $channel

    set saves {}
    set vectors {}
    for {set k 0} {$k < $units} {incr k} {
        foreach side {p n} {
            set name [format $device $k $side]
            lappend saves ".save $name"
            lappend vectors $name
        }
    }
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set text [string map [list \$ROOT $root \$PDK_ROOT $pdk_root UNIT_CURRENTS [join $vectors]] $text]

    set channel [open [file join $folder model.sp] w]
    puts $channel $text
    close $channel
    set channel [open [file join $folder units.inc] w]
    puts $channel [join $saves \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
    close $channel
}

# Value of a .param line in a deck include.
proc model::deck_parameter {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.param $name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "model: no .param $name in $path"
    }
    return $value
}

# Rows of a table up to a time.
proc model::until {table stop} {
    set times [wave::column $table time]
    set last -1
    foreach time $times {
        if {$time > $stop} {
            break
        }
        incr last
    }
    if {$last < 1} {
        error "model: the record holds nothing before [expr {$stop * 1e9}] ns"
    }
    set result {}
    dict for {name values} $table {
        dict set result $name [lrange $values 0 $last]
    }
    return $result
}

# Means of many columns over the same windows, each ending at one of ends. The windows are
# found once, so a long table with hundreds of columns stays quick.
proc model::window_means {table names ends} {
    variable window
    set times [wave::column $table time]
    set last [expr {[llength $times] - 1}]
    set ranges {}
    foreach end $ends {
        set from [expr {$end - $window}]
        set first [lsearch -bisect -real $times $from]
        set final [expr {min([lsearch -bisect -real $times $end] + 1, $last)}]
        if {$first < 0} {
            error "model: window before [expr {$end * 1e9}] ns starts before the record"
        }
        lappend ranges $first $final $from $end
    }
    set result {}
    foreach name $names {
        set column [wave::column $table $name]
        set values {}
        foreach {first final from end} $ranges {
            lappend values [wave::mean [lrange $times $first $final] [lrange $column $first $final] $from $end]
        }
        dict set result $name $values
    }
    return $result
}

# UNIT CURRENTS
# Per unit and code, the current through each switch (ngspice gives a conducting PMOS a positive
# drain current). Returns a dict with lists indexed by unit, each a list over codes: p, n and total.
proc model::unit_currents {settled} {
    variable units
    variable device
    set p {}
    set n {}
    set total {}
    for {set k 0} {$k < $units} {incr k} {
        set into_p [dict get $settled [format $device $k p]]
        set into_n [dict get $settled [format $device $k n]]
        lappend p $into_p
        lappend n $into_n
        lappend total [lmap a $into_p b $into_n {expr {$a + $b}}]
    }
    return [dict create p $p n $n total $total]
}

# Output conductance of one unit: the least-squares slope of each unit's current against the
# voltage of the side that it drives, over every code, about its value at the last code.
proc model::conductance {total outp outn} {
    set codes [llength $outp]
    set last [expr {$codes - 1}]
    set reference [lindex $outp $last]
    set product 0.0
    set square 0.0
    set k 0
    foreach currents $total {
        set base [lindex $currents $last]
        for {set code 0} {$code < $codes} {incr code} {
            set side [expr {$k < $code ? [lindex $outp $code] : [lindex $outn $code]}]
            set dv [expr {$side - $reference}]
            set di [expr {[lindex $currents $code] - $base}]
            set product [expr {$product + $di * $dv}]
            set square [expr {$square + $dv * $dv}]
        }
        incr k
    }
    if {$square == 0.0} {
        error "model: the side voltages never move, no conductance"
    }
    return [expr {-$product / $square}]
}

# STEP RESPONSE
# One clocked step: from the falling edge at time edge to the end time, the differential output
# goes from its mean before the edge to its mean at the end. Returns the time constant from the
# last crossings of 50% and 10% of the step left, and the delay to the start of an exponential
# through them.
proc model::step_fit {times differential edge end} {
    variable window
    set initial [wave::mean $times $differential [expr {$edge - $window}] $edge]
    set final [wave::mean $times $differential [expr {$end - $window}] $end]
    set size [expr {$initial - $final}]
    if {abs($size) < 1e-3} {
        error "model: no step at [expr {$edge * 1e9}] ns"
    }
    set half [wave::last_outside $times $differential $edge $end $final [expr {0.5 * abs($size)}]]
    set tenth [wave::last_outside $times $differential $edge $end $final [expr {0.1 * abs($size)}]]
    if {$tenth <= $half || $half <= $edge} {
        error "model: the step at [expr {$edge * 1e9}] ns does not settle in order"
    }
    set tau [expr {($tenth - $half) / log(5.0)}]
    set delay [expr {$half - $edge - $tau * log(2.0)}]
    return [dict create tau $tau delay [expr {max($delay, 0.0)}] size $size]
}

# The two clocked steps after the staircase.
proc model::steps {table stop} {
    variable window
    set times [wave::column $table time]
    set clock [wave::column $table v(clk)]
    set differential [lmap p [wave::column $table v(outp)] n [wave::column $table v(outn)] {expr {$p - $n}}]
    set threshold [expr {0.5 * [tcl::mathfunc::max {*}$clock]}]
    set falls [lmap time [wave::crossings $times $clock $threshold fall] {
        if {$time > $stop} {set time} else continue
    }]
    if {[llength $falls] != 2} {
        error "model: expected 2 clocked steps, found [llength $falls]"
    }
    set rises [lmap time [wave::crossings $times $clock $threshold rise] {
        if {$time > $stop} {set time} else continue
    }]
    set ends [list [lindex $rises 1] [lindex $times end]]
    set fits {}
    foreach edge $falls end $ends {
        if {$end eq "" || $end - $window <= $edge} {
            error "model: the step at [expr {$edge * 1e9}] ns is cut short"
        }
        lappend fits [model::step_fit $times $differential $edge $end]
    }
    return $fits
}

# PARAMETER FILE
proc model::write_parameters {path parameters currents} {
    set channel [open $path w]
    dict for {name value} $parameters {
        puts $channel [format "%s %.9e" $name $value]
    }
    set k 0
    foreach current $currents {
        puts $channel [format "unit %d %.9e" $k $current]
        incr k
    }
    close $channel
}

# MODEL RECORDS
# A two-column table written by the model's testbench: header, then one row per index.
proc model::record {path rows} {
    set table [wave::read $path]
    set values [wave::column $table differential]
    if {[llength $values] != $rows} {
        error "model: $path holds [llength $values] rows, expected $rows"
    }
    return $values
}

# Largest |a - b| over two equally long lists.
proc model::largest_difference {first second} {
    if {[llength $first] != [llength $second] || [llength $first] == 0} {
        error "model: lists of [llength $first] and [llength $second] values"
    }
    set worst 0.0
    foreach a $first b $second {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

# SPECTRUM
# SFDR in dBc of a record that holds a whole number of cycles of one tone: the tone's bin against
# the largest other bin up to half the sample rate, the mean removed.
proc model::sfdr {samples cycles} {
    set count [llength $samples]
    if {$count < 16 || ($count & ($count - 1)) != 0} {
        error "model: the record needs a power of 2 samples, has $count"
    }
    if {$cycles <= 0 || $cycles >= $count / 2} {
        error "model: tone bin $cycles outside the record"
    }
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set spectrum [math::fourier::dft [lmap value $samples {expr {$value - $mean}}]]
    set tone 0.0
    set spur 0.0
    for {set bin 1} {$bin <= $count / 2} {incr bin} {
        lassign [lindex $spectrum $bin] real imaginary
        set power [expr {$real * $real + $imaginary * $imaginary}]
        if {$bin == $cycles} {
            set tone $power
        } else {
            set spur [expr {max($spur, $power)}]
        }
    }
    if {$tone <= $spur} {
        error "model: the tone is not the largest line of the spectrum"
    }
    if {$spur == 0.0} {
        error "model: no spur at all, the record is not a sampled tone"
    }
    return [expr {10.0 * log10($tone / $spur)}]
}

# RUN
proc model::call {log args} {
    set status [catch {exec {*}$args 2>@1} output options]
    set channel [open $log a]
    puts $channel "% $args\n$output"
    close $channel
    if {$status != 0} {
        error "[lindex $args 0] failed, see $log"
    }
    return $output
}

# The same, run in folder.
proc model::call_in {folder log args} {
    set here [pwd]
    cd $folder
    set status [catch {model::call $log {*}$args} message]
    cd $here
    if {$status} {
        error $message
    }
    return $message
}

proc model::main {folder} {
    variable root
    variable units
    variable window

    # TRANSISTORS
    model::deck $folder
    set log [file join $folder ngspice.log]
    file delete $log
    set here [pwd]
    cd $folder
    set status [catch {model::call $log ngspice -b model.sp} message]
    cd $here
    if {$status} {
        error $message
    }
    set stop [model::deck_parameter [file join $root bench model_codes.inc] static_stop]
    set table [wave::read [file join $folder model.txt]]
    set units_table [wave::read [file join $folder units.txt]]
    if {[wave::column $units_table time] ne [wave::column $table time]} {
        error "model: the two records have different time points"
    }
    dict for {name values} $units_table {
        dict set table $name $values
    }
    set staircase [model::until $table $stop]

    set settled [static::settled $staircase {v(outp) v(outn) i(vsso)}]
    set unit_names [lsearch -all -inline -not [dict keys $units_table] time]
    set settled [dict merge $settled \
        [model::window_means $staircase $unit_names [static::code_ends $staircase]]]
    set outp [dict get $settled v(outp)]
    set outn [dict get $settled v(outn)]
    set transistor [linearity::endpoint [lmap p $outp n $outn {expr {$p - $n}}]]

    # PARAMETERS
    set currents [model::unit_currents $settled]
    set at_full [lmap unit [dict get $currents total] {lindex $unit end}]
    set into_p [tcl::mathop::+ {*}[lmap unit [dict get $currents p] {lindex $unit end}]]
    set into_n [tcl::mathop::+ {*}[lmap unit [dict get $currents n] {lindex $unit 0}]]
    set returned [lindex [dict get $settled i(vsso)] end]
    set fullscale [tcl::mathop::+ {*}$at_full]
    if {abs($fullscale - $returned) > 0.01 * abs($returned)} {
        error [format "model: the units sum to %.4g A but VSSO returns %.4g A" $fullscale $returned]
    }
    set fits [model::steps $table $stop]
    set tau [expr {0.5 * ([dict get [lindex $fits 0] tau] + [dict get [lindex $fits 1] tau])}]
    set delay [expr {0.5 * ([dict get [lindex $fits 0] delay] + [dict get [lindex $fits 1] delay])}]
    set parameters [dict create \
        read_voltage [lindex $outp end] \
        conductance [model::conductance [dict get $currents total] $outp $outn] \
        load_p [expr {[lindex $outp end] / $into_p}] \
        load_n [expr {[lindex $outn 0] / $into_n}] \
        tau $tau \
        delay $delay]
    model::write_parameters [file join $folder savtx_dac.par] $parameters $at_full

    # MODEL
    set log [file join $folder model.log]
    file delete $log
    set image [file join $folder savtx_dac.vvp]
    model::call $log iverilog -g2012 -Wall -Wno-timescale -o $image \
        [file join $root model savtx_dac.sv] [file join $root rtl savtx_decoder.sv] \
        [file join $root bench model savtx_dac_tb.sv]
    cd $folder
    set status [catch {model::call $log vvp -n $image} message]
    cd $here
    if {$status} {
        error $message
    }
    set static_model [model::record [file join $folder model_static.txt] 128]
    set tone [model::record [file join $folder model_tone.txt] 4096]
    set model [linearity::endpoint $static_model]

    puts [format "inl_agree_lsb = %.5f" [model::largest_difference [dict get $model inl] [dict get $transistor inl]]]
    puts [format "sfdr_dbc = %.3f" [model::sfdr $tone 205]]
    puts [format "inl_model_lsb = %.5f" [dict get $model inl_max]]
    puts [format "inl_transistor_lsb = %.5f" [dict get $transistor inl_max]]
    puts [format "fullscale_ma = %.6f" [expr {1e3 * $fullscale}]]
    puts [format "conductance_ns = %.4f" [expr {1e9 * [dict get $parameters conductance]}]]
    puts [format "tau_ns = %.4f" [expr {1e9 * $tau}]]
    puts [format "delay_ns = %.4f" [expr {1e9 * $delay}]]
}

if {[wave::is_main [info script]]} {
    wave::main model model::main
}
