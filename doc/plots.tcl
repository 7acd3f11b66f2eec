package require math::fourier

namespace eval plots {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $plots::root bench measure static.tcl]
source [file join $plots::root bench measure dac.tcl]
source [file join $plots::root bench measure trim.tcl]

namespace eval plots {
    variable seeds 40
    variable trim_seeds 10        ;# the trim search's mismatch seeds at seed_corner
    variable seed_corner ss_cold
    variable dnl_limit 0.5
    variable inl_limit 1.0
    variable step_span 25e-9      ;# shown after each retiming edge
    variable sample_rate 20e6
    variable tone_points 4096
    variable tone_cycles 205
    variable floor_dbc -200.0     ;# for bins with no power at all
    variable size {800 500}
    variable layout "margins screen 0.1, 0.96, 0.14, 0.91 spacing screen 0.08"   ;# two panels
}

# RUN FOLDERS
# Corner as the sign-off table names it: ss_cold_sample_5 is "ss_cold sample 5".
proc plots::corner {folder} {
    regsub {_sample_([0-9]+)$} [file tail [file normalize $folder]] { sample \1} name
    return $name
}

# Views of the cells that a run simulated, from the comments that head each cell in cells.spice.
proc plots::view {folder} {
    set path [file join $folder cells.spice]
    if {![file readable $path]} {
        error "plots: cannot read $path, so the view of the run is unknown"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {^\* The cells of bench \S+} $text]} {
        error "plots: $path does not begin with the cells of a bench"
    }
    set extracted [lmap {line cell} [regexp -all -inline -line {^\* (\S+), extracted by \S+$} $text] {
        set cell
    }]
    if {[llength $extracted] == 0} {
        return "schematic"
    }
    return "[join $extracted {, }] extracted, other cells schematic"
}

proc plots::seed_folders {run corner count {bench static}} {
    set folders {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        set folder [file join $run spec $bench ${corner}_sample_$seed]
        if {![file isdirectory $folder]} {
            error "plots: no folder $folder for mismatch seed $seed of $count"
        }
        lappend folders $folder
    }
    return $folders
}

# TRANSFER CURVE
proc plots::transfer {folder} {
    set table [wave::read [file join $folder static.txt]]
    set settled [static::settled $table {v(outp) v(outn)}]
    set differential [lmap p [dict get $settled v(outp)] n [dict get $settled v(outn)] {
        expr {$p - $n}
    }]
    set result [linearity::endpoint $differential]
    dict set result differential $differential
    return $result
}

# Worst magnitude of one list in each of a list of dicts, and the position (from 1) that holds it.
proc plots::worst {results key} {
    set worst -1.0
    set where 0
    set position 0
    foreach result $results {
        incr position
        foreach value [dict get $result $key] {
            if {abs($value) > $worst} {
                set worst [expr {abs($value)}]
                set where $position
            }
        }
    }
    return [list $worst $where]
}

# STEPS
# Points (time from edge, value) from edge to edge + span, with both ends interpolated.
proc plots::step_window {times values edge span} {
    set stop [expr {$edge + $span}]
    if {$span <= 0 || $edge < [lindex $times 0] || $stop > [lindex $times end]} {
        error "plots: the window from [expr {$edge * 1e9}] ns to [expr {$stop * 1e9}] ns lies outside the record"
    }
    set points [list [list 0.0 [wave::at $times $values $edge]]]
    foreach time $times value $values {
        if {$time <= $edge} {
            continue
        }
        if {$time >= $stop} {
            break
        }
        lappend points [list [expr {$time - $edge}] $value]
    }
    lappend points [list $span [wave::at $times $values $stop]]
    return $points
}

# The first 0 to 127 and 127 to 0 steps. As in the settling row, the final value is the mean
# before the falling edge that ends the hold, and the band is half an end-point LSB.
proc plots::steps {table} {
    variable step_span
    set full $dac::codes
    set times [wave::column $table time]
    set vdiff [wave::column $table vdiff]
    set samples [dac::samples $table]
    lassign [dac::endpoints $samples] zero top
    set lsb [expr {($top - $zero) / $full}]
    set band [expr {0.5 * abs($lsb)}]

    set steps {}
    set count [llength $samples]
    foreach {from to} [list 0 $full $full 0] {
        set first {}
        for {set index 1} {$index < $count} {incr index} {
            if {[dict get [lindex $samples [expr {$index - 1}]] code] == $from
                    && [dict get [lindex $samples $index] code] == $to} {
                set first $index
                break
            }
        }
        if {$first eq {}} {
            error "plots: no $from to $to step in the record"
        }
        set last $first
        while {$last + 1 < $count && [dict get [lindex $samples [expr {$last + 1}]] code] == $to} {
            incr last
        }
        set edge [dict get [lindex $samples $first] edge]
        set end [dict get [lindex $samples $last] next]
        set final [dict get [lindex $samples $last] value]
        if {$end - $edge < $step_span} {
            error "plots: code $to holds for less than the [expr {$step_span * 1e9}] ns window"
        }
        set settle [expr {[wave::last_outside $times $vdiff $edge $end $final $band] - $edge}]
        lappend steps [dict create from $from to $to edge $edge final $final settle $settle \
            points [plots::step_window $times $vdiff $edge $step_span]]
    }
    return [dict create lsb $lsb band $band steps $steps]
}

# SPECTRUM
# The model's tone record: a header, then one row "index differential" per clock period.
proc plots::tone_record {path count} {
    set table [wave::read $path]
    set names [dict keys $table]
    if {[llength $names] != 2 || [lindex $names 1] ne "differential"} {
        error "plots: $path must hold an index and a differential column, not [join $names {, }]"
    }
    set indices [wave::column $table [lindex $names 0]]
    if {[llength $indices] != $count} {
        error "plots: $path holds [llength $indices] rows, expected $count"
    }
    set expected 0
    foreach index $indices {
        if {$index != $expected} {
            error "plots: $path row [expr {$expected + 2}] has index $index, expected $expected"
        }
        incr expected
    }
    return [wave::column $table differential]
}

# Power of bins 1 to count/2 in dBc against the tone's bin, the mean removed and no window, and
# the SFDR against the largest other bin.
proc plots::spectrum {samples cycles} {
    variable floor_dbc
    set count [llength $samples]
    if {$count < 16 || ($count & ($count - 1)) != 0} {
        error "plots: the record needs a power of 2 samples, has $count"
    }
    if {$cycles < 1 || $cycles >= $count / 2} {
        error "plots: tone bin $cycles lies outside the record"
    }
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set transform [math::fourier::dft [lmap value $samples {expr {$value - $mean}}]]

    set powers {}
    for {set bin 1} {$bin <= $count / 2} {incr bin} {
        lassign [lindex $transform $bin] real imaginary
        lappend powers [expr {$real * $real + $imaginary * $imaginary}]
    }
    set tone [lindex $powers [expr {$cycles - 1}]]
    set spur 0.0
    set spur_bin 0
    set bin 0
    foreach power $powers {
        incr bin
        if {$bin != $cycles && $power > $spur} {
            set spur $power
            set spur_bin $bin
        }
    }
    if {$tone <= $spur} {
        error "plots: the tone at bin $cycles is not the largest line of the spectrum"
    }
    if {$spur == 0.0} {
        error "plots: no spur at all, the record is not a sampled tone"
    }
    set dbc [lmap power $powers {
        expr {$power > 0.0 ? max(10.0 * log10($power / $tone), $floor_dbc) : $floor_dbc}
    }]
    return [dict create dbc $dbc sfdr [expr {10.0 * log10($tone / $spur)}] spur_bin $spur_bin]
}

# DRAWING
proc plots::write_file {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

proc plots::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# Opening lines of every figure: terminal, output and the footnote that names the run.
proc plots::preamble {png note} {
    variable size
    lassign $size width height
    return [join [list \
        "set terminal pngcairo noenhanced size $width,$height font \"DejaVu Sans,10\" background rgb \"white\"" \
        "set output [plots::quote $png]" \
        "set encoding utf8" \
        "set grid lc rgb \"#e0e0e0\"" \
        "set border lc rgb \"#404040\"" \
        "set label 99 [plots::quote $note] at screen 0.01, 0.025 left font \",8\" textcolor rgb \"#505050\"" \
        ""] \n]
}

# gnuplot says nothing when all is well, so any message (an empty data file, say) fails the plot.
proc plots::draw {scratch name script} {
    set png [file join $scratch $name.png]
    set commands [file join $scratch $name.gp]
    file delete $png
    plots::write_file $commands $script
    if {[catch {exec gnuplot $commands 2>@1} message] || $message ne ""} {
        error "plots: gnuplot failed on $commands: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "plots: gnuplot wrote no $png"
    }
}

# Smallest of 0.01, 0.02, 0.05, 0.1, ... that is at least value.
proc plots::axis_limit {value} {
    set limit 0.01
    while {$limit < $value} {
        foreach step {2 2.5 2} {
            set limit [expr {$limit * $step}]
            if {$limit >= $value} {
                break
            }
        }
    }
    return [format %g $limit]
}

proc plots::draw_transfer {scratch transfer note corner} {
    set lsb [dict get $transfer lsb]
    set differential [dict get $transfer differential]
    set first [lindex $differential 0]
    set data {}
    set code 0
    foreach value $differential inl [dict get $transfer inl] {
        append data [format "%d %.6f %.6f %.6f\n" $code [expr {1e3 * $value}] \
            [expr {1e3 * ($first + $code * $lsb)}] $inl]
        incr code
    }
    set path [file join $scratch transfer.dat]
    plots::write_file $path $data

    set scale [plots::axis_limit [expr {1.2 * [dict get $transfer inl_max]}]]
    set title [format "Static transfer curve, %s: LSB %.3f mV, worst |INL| %.3f LSB, worst |DNL| %.3f LSB" \
        $corner [expr {1e3 * $lsb}] [dict get $transfer inl_max] [dict get $transfer dnl_max]]
    set script [plots::preamble [file join $scratch plot_transfer.png] $note]
    append script [join [list \
        "set title [plots::quote $title]" \
        "set bmargin 5" \
        "set xlabel \"Code\"" \
        "set ylabel \"Differential output (mV)\"" \
        "set y2label \"End-point INL (LSB)\"" \
        "set xrange \[0:127\]" \
        "set xtics 16" \
        "set xtics add (127)" \
        "set ytics nomirror" \
        "set y2tics" \
        "set y2range \[-$scale:$scale\]" \
        "set key top left" \
        "plot [plots::quote $path] using 1:3 with lines dt 2 lc rgb \"#808080\" title \"End-point line\", \\" \
        "     \"\" using 1:2 with points pt 7 ps 0.4 lc rgb \"#1f4e9c\" title \"Settled output\", \\" \
        "     \"\" using 1:4 axes x1y2 with lines lw 1.5 lc rgb \"#c0392b\" title \"INL (right axis)\"" \
        ""] \n]
    plots::draw $scratch plot_transfer $script
}

proc plots::draw_linearity {scratch results note corner} {
    variable layout
    variable dnl_limit
    variable inl_limit
    foreach key {dnl inl} {
        set data {}
        foreach result $results {
            set code [expr {$key eq "dnl" ? 1 : 0}]
            foreach value [dict get $result $key] {
                append data [format "%d %.6f\n" $code $value]
                incr code
            }
            append data "\n\n"
        }
        plots::write_file [file join $scratch linearity_$key.dat] $data
        set worst($key) [plots::worst $results $key]
    }

    set seeds [llength $results]
    set note_dnl [format "DNL: worst %.3f LSB, seed %d" {*}$worst(dnl)]
    set note_inl [format "INL: worst %.3f LSB, seed %d" {*}$worst(inl)]
    set script [plots::preamble [file join $scratch plot_linearity_mc.png] $note]
    append script [join [list \
        "set multiplot layout 2,1 title [plots::quote "End-point DNL and INL, $corner, $seeds mismatch seeds"] $layout" \
        "set xrange \[0:127\]" \
        "set xtics 16" \
        "set xtics add (127)" \
        "set key top right" \
        "set ylabel \"DNL (LSB)\"" \
        "set yrange \[-0.75:0.75\]" \
        "set ytics 0.25" \
        "set label 1 [plots::quote $note_dnl] at graph 0.01, 0.92 left" \
        "plot for \[seed=0:[expr {$seeds - 1}]\] [plots::quote [file join $scratch linearity_dnl.dat]] index seed with lines lw 0.6 lc rgb \"#601f4e9c\" notitle, \\" \
        "     $dnl_limit with lines dt 2 lw 1.2 lc rgb \"#c0392b\" title \"Limit\", \\" \
        "     -$dnl_limit with lines dt 2 lw 1.2 lc rgb \"#c0392b\" notitle" \
        "unset label 1" \
        "set xlabel \"Code\"" \
        "set ylabel \"INL (LSB)\"" \
        "set yrange \[-1.5:1.5\]" \
        "set ytics 0.5" \
        "set label 1 [plots::quote $note_inl] at graph 0.01, 0.92 left" \
        "plot for \[seed=0:[expr {$seeds - 1}]\] [plots::quote [file join $scratch linearity_inl.dat]] index seed with lines lw 0.6 lc rgb \"#601f4e9c\" notitle, \\" \
        "     $inl_limit with lines dt 2 lw 1.2 lc rgb \"#c0392b\" title \"Limit\", \\" \
        "     -$inl_limit with lines dt 2 lw 1.2 lc rgb \"#c0392b\" notitle" \
        "unset multiplot" \
        ""] \n]
    plots::draw $scratch plot_linearity_mc $script
}

# Top panel: both steps in mV against the time from their edge. Bottom panel: the distance from
# the final value in LSB, clipped, with the 0.5 LSB band.
proc plots::draw_step {scratch steps note corner} {
    variable layout
    variable step_span
    set lsb [dict get $steps lsb]
    set data {}
    set settles {}
    foreach step [dict get $steps steps] {
        set final [dict get $step final]
        foreach point [dict get $step points] {
            lassign $point time value
            append data [format "%.4f %.6f %.5f\n" [expr {1e9 * $time}] [expr {1e3 * $value}] \
                [expr {($value - $final) / abs($lsb)}]]
        }
        append data "\n\n"
        lappend settles [format "%d to %d in %.2f ns" [dict get $step from] [dict get $step to] \
            [expr {1e9 * [dict get $step settle]}]]
    }
    set path [file join $scratch step.dat]
    plots::write_file $path $data

    set span [expr {1e9 * $step_span}]
    set title "Full-scale steps, $corner: within 0.5 LSB [join $settles {, }] after the falling CLK edge"
    set script [plots::preamble [file join $scratch plot_step.png] $note]
    append script [join [list \
        "set multiplot layout 2,1 title [plots::quote $title] $layout" \
        "set xrange \[0:$span\]" \
        "set xtics 5" \
        "set key center right" \
        "set ylabel \"Differential output (mV)\"" \
        "plot [plots::quote $path] index 0 using 1:2 with lines lw 1.5 lc rgb \"#1f4e9c\" title \"0 to 127\", \\" \
        "     \"\" index 1 using 1:2 with lines lw 1.5 lc rgb \"#c0392b\" title \"127 to 0\"" \
        "set xlabel \"Time after the falling CLK edge (ns)\"" \
        "set ylabel \"Output - final value (LSB)\"" \
        "set yrange \[-3:3\]" \
        "set ytics 1" \
        "set key top right" \
        "plot 0.5 with filledcurves y=-0.5 fc rgb \"#d5e8d4\" fs solid 1.0 noborder title \"\u00b10.5 LSB\", \\" \
        "     [plots::quote $path] index 0 using 1:3 with lines lw 1.5 lc rgb \"#1f4e9c\" notitle, \\" \
        "     \"\" index 1 using 1:3 with lines lw 1.5 lc rgb \"#c0392b\" notitle" \
        "unset multiplot" \
        ""] \n]
    plots::draw $scratch plot_step $script
}

proc plots::draw_spectrum {scratch spectrum note corner} {
    variable sample_rate
    variable tone_points
    variable tone_cycles
    set resolution [expr {$sample_rate / $tone_points}]
    set data {}
    set bin 0
    foreach dbc [dict get $spectrum dbc] {
        incr bin
        append data [format "%.6f %.3f\n" [expr {1e-6 * $bin * $resolution}] $dbc]
    }
    set path [file join $scratch spectrum.dat]
    plots::write_file $path $data

    set sfdr [dict get $spectrum sfdr]
    set spur [expr {1e-6 * [dict get $spectrum spur_bin] * $resolution}]
    set title [format "Model output spectrum, %s: %.4f MHz tone at %g MS/s, SFDR %.1f dBc (spur at %.3f MHz)" \
        $corner [expr {1e-6 * $tone_cycles * $resolution}] [expr {1e-6 * $sample_rate}] $sfdr $spur]
    set bottom [expr {int(min(-120, 20 * floor(-$sfdr / 20 - 1)))}]
    set script [plots::preamble [file join $scratch plot_spectrum.png] $note]
    append script [join [list \
        "set title [plots::quote $title]" \
        "set bmargin 5" \
        "set xlabel [plots::quote "Frequency (MHz), $tone_points points, no window"]" \
        "set ylabel \"Power (dBc)\"" \
        "set xrange \[0:[expr {1e-6 * $sample_rate / 2}]\]" \
        "set yrange \[$bottom:10\]" \
        "set xtics 1" \
        "set key top right" \
        "set label 2 \"\" at $spur, [expr {-$sfdr}] point pt 6 ps 1.5 lc rgb \"#c0392b\"" \
        "plot [plots::quote $path] using 1:($bottom):(0):(\$2 - $bottom) with vectors nohead lw 1 lc rgb \"#1f4e9c\" notitle, \\" \
        "     [expr {-$sfdr}] with lines dt 2 lc rgb \"#c0392b\" title [plots::quote [format "Largest spur, %.1f dBc" [expr {-$sfdr}]]]" \
        ""] \n]
    plots::draw $scratch plot_spectrum $script
}

# COMMAND LINE
# TRIM TRANSFER
# Each channel's full-scale voltage at every trim code, in percent from its own mid code, from the
# trim search's sweep at 27 C and 1.8 V.
proc plots::trim_transfer {folder} {
    set record [trim::sweep [file join $folder trim_search.txt]]
    set curves {}
    foreach channel {i q} {
        set fullscale [dict get $record $channel fullscale]
        set middle [lindex $fullscale $trim::middle]
        lappend curves [lmap value $fullscale {expr {100.0 * ($value / $middle - 1.0)}}]
    }
    return $curves
}

proc plots::draw_trim {scratch curves note corner} {
    set data {}
    foreach curve $curves {
        set code 0
        foreach value $curve {
            append data [format "%d %.5f\n" $code $value]
            incr code
        }
        append data "\n\n"
    }
    set path [file join $scratch trim.dat]
    plots::write_file $path $data
    set lowest [tcl::mathfunc::max {*}[lmap curve $curves {lindex $curve 0}]]
    set highest [tcl::mathfunc::min {*}[lmap curve $curves {lindex $curve end}]]
    set title [format "Trim transfer, %s, %d channels: code 0 at %+.2f %% or lower, code 63 at %+.2f %% or higher" \
        $corner [llength $curves] $lowest $highest]
    set script [plots::preamble [file join $scratch plot_trim.png] $note]
    append script [join [list \
        "set title [plots::quote $title]" \
        "set bmargin 5" \
        "set xlabel \"Trim code\"" \
        "set ylabel \"Full-scale voltage from mid code (%)\"" \
        "set xrange \[0:63\]" \
        "set xtics 8" \
        "set xtics add (63)" \
        "set yrange \[-6:6\]" \
        "set key top left" \
        "plot for \[curve=0:[expr {[llength $curves] - 1}]\] [plots::quote $path] index curve with lines lw 0.6 lc rgb \"#601f4e9c\" notitle, \\" \
        "     4 with lines dt 2 lw 1.2 lc rgb \"#c0392b\" title \"+-4 %\", \\" \
        "     -4 with lines dt 2 lw 1.2 lc rgb \"#c0392b\" notitle" \
        ""] \n]
    plots::draw $scratch plot_trim $script
}

proc plots::options {arguments} {
    variable root
    set options [dict create -model {} -output [file join $root doc] -scratch [file join $root build plots]]
    set positional {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {[string match -* $word]} {
            if {![dict exists $options $word]} {
                error "plots: unknown option $word"
            }
            if {[llength $arguments] == 0} {
                error "plots: option $word needs a folder"
            }
            set arguments [lassign $arguments value]
            dict set options $word $value
        } else {
            lappend positional $word
        }
    }
    if {[llength $positional] != 2} {
        error "usage: tclsh doc/plots.tcl ?-model folder? ?-output folder? ?-scratch folder? run label"
    }
    lassign $positional run label
    if {[string trim $label] eq ""} {
        error "plots: the label that names the run is empty"
    }
    if {[dict get $options -model] eq ""} {
        dict set options -model [file join $run spec model tt_sample_1]
    }
    return [dict create run $run label $label model [dict get $options -model] \
        output [dict get $options -output] scratch [dict get $options -scratch]]
}

# Every record is reduced and every picture drawn in the scratch folder before the first one is
# copied out, so a bad input leaves the committed pictures as they were.
proc plots::main {arguments} {
    variable seeds
    variable trim_seeds
    variable seed_corner
    variable tone_points
    variable tone_cycles
    set options [plots::options $arguments]
    dict with options {}

    # REDUCTION
    set static [file join $run spec static tt]
    set transfer [plots::transfer $static]
    set transfer_note "$label; static bench, [plots::corner $static]; [plots::view $static]"

    set folders [plots::seed_folders $run $seed_corner $seeds]
    set results [lmap folder $folders {plots::transfer $folder}]
    set views [lsort -unique [lmap folder $folders {plots::view $folder}]]
    if {[llength $views] != 1} {
        error "plots: the mismatch seeds were run on different views: [join $views {; }]"
    }
    set linearity_note "$label; static bench, $seed_corner with mismatch, seeds 1 to $seeds; [lindex $views 0]"

    set dac [file join $run spec dac tt]
    set steps [plots::steps [wave::read [file join $dac dac.txt]]]
    set step_note "$label; whole-DAC bench, [plots::corner $dac]; [plots::view $dac]"

    set trim_folders [plots::seed_folders $run $seed_corner $trim_seeds trim]
    set curves [concat {*}[lmap folder $trim_folders {plots::trim_transfer $folder}]]
    set trim_note "$label; trim search at 27 C and 1.8 V, $seed_corner process with mismatch, seeds 1 to $trim_seeds, both channels; [plots::view [lindex $trim_folders 0]]"

    set spectrum [plots::spectrum [plots::tone_record [file join $model model_tone.txt] $tone_points] \
        $tone_cycles]
    set spectrum_note "$label; real-number model, parameters from transistors at [plots::corner $model] ([plots::view $model])"

    # PICTURES
    file mkdir $scratch $output
    plots::draw_transfer $scratch $transfer $transfer_note [plots::corner $static]
    plots::draw_linearity $scratch $results $linearity_note $seed_corner
    plots::draw_step $scratch $steps $step_note [plots::corner $dac]
    plots::draw_spectrum $scratch $spectrum $spectrum_note [plots::corner $model]
    plots::draw_trim $scratch $curves $trim_note $seed_corner
    foreach name {plot_transfer plot_linearity_mc plot_step plot_spectrum plot_trim} {
        file copy -force [file join $scratch $name.png] [file join $output $name.png]
        puts [file join $output $name.png]
    }
}

if {[wave::is_main [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
