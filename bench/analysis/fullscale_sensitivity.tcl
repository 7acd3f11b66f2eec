# Usage: tclsh fullscale_sensitivity.tcl RUN_FOLDER OUT_FOLDER ?seeds N?
#   RUN_FOLDER is a folder of any bias bench that signoff ran at the wanted corner, with its
#   run.sp (the corner's model header) and cells.spice (the leaf cells as simulated).
#   Without "seeds", prints each device's share of the full scale's sigma: a 1 mV gate offset in
#   series with that device alone, times the kit's sigma of Vth for its size. With "seeds N", runs
#   the slice with mismatch for seeds 1 to N and prints offset and full scale for each.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lassign $argv run_folder out_folder mode count
file mkdir $out_folder

# KIT MISMATCH, mV um (sw_mm_vth0_* of the kit's continuous models)
array set pelgrom {pfet_01v8_lvt 10.89 pfet_01v8 5.856 nfet_01v8 3.356}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# CORNER HEADER
# The run's lines up to its cells, without its seed.
set header {}
foreach line [split [slurp [file join $run_folder run.sp]] \n] {
    if {[string match ".include cells.spice*" $line]} {
        break
    }
    if {![string match ".option seed=*" $line]} {
        lappend header $line
    }
}
set cells [split [slurp [file join $run_folder cells.spice]] \n]
set slice [string map [list {$ROOT} $root] [slurp [file join $root bench analysis fullscale_slice.sp]]]
set slice [lrange [split $slice \n] 1 end]

# One operating point of the slice with the given cells, in its own folder
proc run {name header_extra cells} {
    global header slice out_folder
    set folder [file join $out_folder $name]
    file mkdir $folder
    spit [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    spit [file join $folder cells.spice] [join $cells \n]\n
    spit [file join $folder run.sp] [join [list "* $name" {*}$header {*}$header_extra \
        ".include cells.spice" {*}$slice] \n]\n
    set output [exec sh -c "cd '$folder' && ngspice -b run.sp 2>&1"]
    if {![regexp -line {^offset_mv = (\S+)} $output -> offset] ||
        ![regexp -line {^ifs_ma = (\S+)} $output -> fullscale]} {
        error "$name: no result in ngspice's output"
    }
    return [list $offset $fullscale]
}

# MISMATCH SEEDS
if {$mode eq "seeds"} {
    for {set seed 1} {$seed <= $count} {incr seed} {
        lassign [run seed_$seed [list ".param MC_MM_SWITCH=1" ".option seed=$seed"] $cells] offset fullscale
        puts [format "seed %2d  offset %+7.3f mV  full scale %.5f mA" $seed $offset $fullscale]
    }
    exit 0
}

# SENSITIVITIES
lassign [run nominal {".param MC_MM_SWITCH=0"} $cells] offset0 fullscale0
puts [format "nominal: offset %+.4f mV, full scale %.5f mA" $offset0 $fullscale0]
set subcircuit {}
set total_offset 0.0
set total_fullscale 0.0
for {set index 0} {$index < [llength $cells]} {incr index} {
    set line [lindex $cells $index]
    if {[regexp {^\.subckt (\S+)} $line -> subcircuit]} {
        continue
    }
    if {![regexp {^(X\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\S+) .*\yl=(\S+) w=(\S+)} $line \
            -> name drain gate source body model length width]} {
        continue
    }
    if {![info exists pelgrom($model)]} {
        continue
    }
    set sigma [expr {$pelgrom($model) / sqrt($length * $width)}]
    set changed $cells
    set shifted [regsub "^$name $drain $gate " $line "$name $drain shifted_$name "]
    set changed [lreplace $changed $index $index $shifted "vshift_$name shifted_$name $gate 1m"]
    lassign [run ${subcircuit}_$name {".param MC_MM_SWITCH=0"} $changed] offset fullscale
    set offset_share [expr {($offset - $offset0) * $sigma}]
    set fullscale_share [expr {100.0 * ($fullscale - $fullscale0) / $fullscale0 * $sigma}]
    puts [format "%-20s %-9s %-14s W=%-5g L=%-4g sigma(Vth) %5.2f mV  offset %+6.2f mV  full scale %+7.3f %%" \
        $subcircuit $name $model $width $length $sigma $offset_share $fullscale_share]
    set total_offset [expr {$total_offset + $offset_share ** 2}]
    set total_fullscale [expr {$total_fullscale + $fullscale_share ** 2}]
}
puts [format "root sum of squares: offset %.2f mV, full scale %.3f %% (a row cell's devices counted as if all eight rows moved together)" \
    [expr {sqrt($total_offset)}] [expr {sqrt($total_fullscale)}]]
