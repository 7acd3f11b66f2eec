package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc plots.tcl]
source [file join $root tests synthetic.tcl]
set cases [file join $root tests cases plots]

# Tone of cycles in count samples with a DC offset, and spurs given as bin and level in dBc.
proc plots_tone {count cycles spurs} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        set value [expr {0.02 + 0.25 * sin(2.0 * $pi * $cycles * $index / $count)}]
        foreach {bin level} $spurs {
            set amplitude [expr {0.25 * pow(10.0, $level / 20.0)}]
            set value [expr {$value + $amplitude * cos(2.0 * $pi * $bin * $index / $count + 0.4)}]
        }
        lappend samples $value
    }
    return $samples
}

# Table of a synthetic converter record, as wave::read returns it.
proc plots_dac_table {codes tau} {
    lassign [synthetic::dac $codes 4e-3 $tau {}] rows
    set names {time clk rstn code0 code1 code2 code3 code4 code5 code6 vdiff}
    set table {}
    foreach name $names {
        dict set table $name {}
    }
    foreach row $rows {
        foreach name $names value $row {
            dict lappend table $name $value
        }
    }
    return $table
}

# SPECTRUM
test plots-spectrum-1 {a spur 60 dB below the tone gives 60 dBc, the offset no line} -body {
    set spectrum [plots::spectrum [plots_tone 1024 51 {153 -60.0 300 -75.0}] 51]
    set dbc [dict get $spectrum dbc]
    list [llength $dbc] [format %.3f [dict get $spectrum sfdr]] [dict get $spectrum spur_bin] \
        [format %.3f [lindex $dbc 50]] [format %.3f [lindex $dbc 299]] [expr {[lindex $dbc 0] < -150}]
} -result {512 60.000 153 0.000 -75.000 1}

test plots-spectrum-2 {a spur above the tone fails} -body {
    plots::spectrum [plots_tone 1024 51 {200 6.0}] 51
} -returnCodes error -match glob -result {*not the largest line*}

test plots-spectrum-3 {a record of no power of 2 fails} -body {
    plots::spectrum [plots_tone 1000 51 {153 -60.0}] 51
} -returnCodes error -match glob -result {*power of 2*}

test plots-spectrum-4 {a pure tone has no spur to measure} -body {
    plots::spectrum [lrepeat 64 0.0] 5
} -returnCodes error -match glob -result {*not the largest line*}

# TONE RECORD
test plots-tone-1 {a short tone record fails} -body {
    plots::tone_record [file join $cases tone_short.txt] 4096
} -returnCodes error -match glob -result {*holds 8 rows, expected 4096}

test plots-tone-2 {a garbled row fails} -body {
    plots::tone_record [file join $cases tone_garbled.txt] 8
} -returnCodes error -match glob -result {*row 6 field differential is not a number*}

test plots-tone-3 {rows out of order fail} -body {
    plots::tone_record [file join $cases tone_order.txt] 8
} -returnCodes error -match glob -result {*row 5 has index 4, expected 3}

test plots-tone-4 {a record without the differential column fails} -body {
    plots::tone_record [file join $cases tone_column.txt] 8
} -returnCodes error -match glob -result {*index and a differential column*}

test plots-tone-5 {a missing record fails} -body {
    plots::tone_record [file join $cases none model_tone.txt] 8
} -returnCodes error -match glob -result {*cannot read*}

# STEPS
test plots-window-1 {the window starts at the edge and ends at the span, both interpolated} -body {
    set times {0.0 1.0 2.0 3.0 4.0 5.0 6.0 7.0}
    set values [lmap time $times {expr {2.0 * $time}}]
    plots::step_window $times $values 2.5 3.0
} -result {{0.0 5.0} {0.5 6.0} {1.5 8.0} {2.5 10.0} {3.0 11.0}}

test plots-window-2 {a window past the end of the record fails} -body {
    plots::step_window {0.0 1.0 2.0 3.0} {0.0 1.0 2.0 3.0} 1.5 2.0
} -returnCodes error -match glob -result {*outside the record}

test plots-step-1 {full-scale steps with 1 ns settle in 1 ns times ln(254)} -body {
    set steps [plots::steps [plots_dac_table {0 0 127 127 127 0 0 0 0} 1e-9]]
    set result [list [format %.4f [expr {1e3 * [dict get $steps lsb]}]]]
    foreach step [dict get $steps steps] {
        set points [dict get $step points]
        lappend result [dict get $step from] [dict get $step to] \
            [expr {abs([dict get $step settle] - 1e-9 * log(254.0)) < 0.01e-9}] \
            [format %.1f [expr {1e3 * [lindex $points end 1]}]] \
            [format %.1f [expr {1e9 * [lindex $points end 0]}]]
    }
    set result
} -result {4.0000 0 127 1 254.0 25.0 127 0 1 -254.0 25.0}

test plots-step-2 {a record without the step down fails} -body {
    plots::steps [plots_dac_table {0 0 127 127 127 127} 1e-9]
} -returnCodes error -match glob -result {*no 127 to 0 step*}

# RUN FOLDERS
test plots-seeds-1 {a missing seed folder fails} -body {
    plots::seed_folders [file join $cases run] ss_cold 3
} -returnCodes error -match glob -result {*ss_cold_sample_2 for mismatch seed 2 of 3}

test plots-seeds-2 {a seed folder whose record holds no rows fails} -body {
    plots::transfer [lindex [plots::seed_folders [file join $cases run] ss_cold 1] 0]
} -returnCodes error -match glob -result {*holds no data rows}

test plots-view-1 {the views named in cells.spice} -body {
    list [plots::view [file join $cases extracted]] [plots::view [file join $cases schematic]]
} -result {{savtx_srcarray extracted, other cells schematic} schematic}

test plots-view-2 {a cells.spice without its heading fails} -body {
    plots::view [file join $cases headless]
} -returnCodes error -match glob -result {*does not begin with the cells of a bench}

test plots-view-3 {no cells.spice fails} -body {
    plots::view [file join $cases run]
} -returnCodes error -match glob -result {*view of the run is unknown}

test plots-corner-1 {corner names as the sign-off table writes them} -body {
    list [plots::corner build/x/spec/static/ss_cold_sample_12] [plots::corner build/x/spec/dac/tt]
} -result {{ss_cold sample 12} tt}

test plots-worst-1 {worst magnitude and the seed that holds it} -body {
    plots::worst {{inl {0.1 -0.3}} {inl {0.2 0.25}}} inl
} -result {0.3 1}

# COMMAND LINE
test plots-options-1 {the model folder defaults to the run's first typical sample} -body {
    set options [plots::options {-output out build/signoff/savtx {CI run of 1a2b3c4}}]
    list [dict get $options model] [dict get $options output] [dict get $options label]
} -result {build/signoff/savtx/spec/model/tt_sample_1 out {CI run of 1a2b3c4}}

test plots-options-2 {an empty label fails} -body {
    plots::options {build/signoff/savtx { }}
} -returnCodes error -match glob -result {*label*empty}

test plots-main-1 {a run folder without records stops the script with an error} -body {
    set scratch [tcltest::makeDirectory plots_scratch]
    exec tclsh [file join $root doc plots.tcl] -output $scratch -scratch $scratch \
        [file join $cases run] {test run}
} -returnCodes error -match glob -result {*cannot read*static.txt}

# A trim search record: both channels, every code's currents scaled by 1 + step (code - 32).
proc plots_trim_record {folder step_i step_q} {
    set names [list v-sweep]
    foreach channel {i q} {
        lappend names i(vreturnp_$channel) i(vreturnn_$channel) v(outp_$channel) v(outn_$channel)
        for {set k 0} {$k < 127} {incr k} {
            lappend names v.xchan_$channel.vs$k#branch
        }
    }
    file mkdir $folder
    set channel [open [file join $folder trim_search.txt] w]
    puts $channel [join $names]
    for {set code 0} {$code < 64} {incr code} {
        set line [list $code]
        foreach step [list $step_i $step_q] {
            set scale [expr {1.0 + $step * ($code - 32)}]
            lappend line [expr {64e-5 * $scale}] [expr {63e-5 * $scale}] [expr {0.128 * $scale}] [expr {0.127 * $scale}]
            for {set k 0} {$k < 127} {incr k} {
                lappend line [expr {1e-5 * $scale}]
            }
        }
        puts $channel [join $line]
    }
    close $channel
}

test plots-trim-1 {trim transfer in percent from mid code, each channel its own} -body {
    set folder [makeDirectory plots_trim]
    plots_trim_record $folder 0.0013 0.0015
    lassign [plots::trim_transfer $folder] curve_i curve_q
    list [format %.3f [lindex $curve_i 0]] [format %.3f [lindex $curve_i 32]] [format %.3f [lindex $curve_q 63]]
} -cleanup {
    removeDirectory plots_trim
} -result {-4.160 0.000 4.650}

test plots-trim-2 {a folder without the search record fails} -body {
    set folder [makeDirectory plots_trim_empty]
    plots::trim_transfer $folder
} -cleanup {
    removeDirectory plots_trim_empty
} -returnCodes error -match glob -result {wave: cannot read*}

cleanupTests
