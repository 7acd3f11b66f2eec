# Leakage of the decoder from the kit's Liberty: a gate netlist from Yosys, each cell's
# cell_leakage_power summed

namespace eval liberty {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable library sky130_fd_sc_hd
}

# LIBERTY FILE OF A CORNER
# The kit's file of the corner's process at the nearest temperature, then the nearest supply.
proc liberty::corner_file {folder process temp vdd} {
    variable library
    set best {}
    foreach path [glob -nocomplain -directory $folder ${library}__${process}_*.lib] {
        if {![regexp "^${library}__${process}_(n?)(\\d+)C_(\\d)v(\\d+)\\.lib\$" [file tail $path] \
                -> minus degrees volts hundredths]} {
            continue
        }
        set file_temp [expr {($minus eq "n" ? -1 : 1) * [scan $degrees %d]}]
        set file_vdd [expr {$volts + [scan $hundredths %d] / 100.0}]
        set distance [list [expr {abs($file_temp - $temp)}] [expr {abs($file_vdd - $vdd)}]]
        if {$best eq {} || [lindex $distance 0] < [lindex $best 0 0]
                || ([lindex $distance 0] == [lindex $best 0 0] && [lindex $distance 1] < [lindex $best 0 1])} {
            set best [list $distance $path $file_temp $file_vdd]
        }
    }
    if {$best eq {}} {
        error "liberty: no $library file for process $process in $folder"
    }
    return [lrange $best 1 end]
}

# GATE NETLIST
proc liberty::synthesize {liberty work} {
    variable root
    file mkdir $work
    set netlist [file join $work decoder_gates.v]
    file delete $netlist
    set script [join [list \
        "read_slang [file join $root rtl savtx_decoder.sv]" \
        "synth -top savtx_decoder" \
        "dfflibmap -liberty $liberty -dont_use *lpflow*" \
        "abc -liberty $liberty -dont_use *lpflow* -dont_use *_0" \
        "opt_clean" \
        "write_verilog -noattr $netlist"] "; "]
    if {[catch {exec yosys -q -p $script 2>@1} message]} {
        error "liberty: yosys failed: $message"
    }
    if {![file exists $netlist] || [file size $netlist] == 0} {
        error "liberty: yosys wrote no $netlist"
    }
    return $netlist
}

# Cell name -> instance count
proc liberty::instances {text} {
    variable library
    set counts {}
    foreach {-> cell} [regexp -all -inline -line "^\\s*(${library}__\\w+)\\s+\\S+\\s*\\(" $text] {
        dict incr counts $cell
    }
    if {[dict size $counts] == 0} {
        error "liberty: the netlist holds no $library cell"
    }
    return $counts
}

# Cell name -> cell_leakage_power, in the file's leakage unit
proc liberty::leakage {text cells} {
    if {![regexp {leakage_power_unit\s*:\s*"1nW"} $text]} {
        error "liberty: the file's leakage_power_unit is not 1nW"
    }
    set values {}
    foreach cell $cells {
        set start [string first "cell (\"$cell\")" $text]
        if {$start < 0} {
            error "liberty: no cell $cell in the file"
        }
        set next [string first "\n    cell (" $text [expr {$start + 1}]]
        set body [string range $text $start [expr {$next < 0 ? "end" : $next}]]
        if {![regexp {cell_leakage_power\s*:\s*([0-9.eE+-]+)\s*;} $body -> value]} {
            error "liberty: cell $cell has no cell_leakage_power"
        }
        dict set values $cell $value
    }
    return $values
}

# Supply current of the decoder's leakage in uA at the corner
proc liberty::decoder_leakage_ua {process temp vdd work} {
    global env
    set folder [file join $env(PDK_ROOT) $env(PDK) libs.ref sky130_fd_sc_hd lib]
    lassign [liberty::corner_file $folder $process $temp $vdd] path file_temp file_vdd
    set channel [open [liberty::synthesize $path $work] r]
    set counts [liberty::instances [read $channel]]
    close $channel
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set nanowatts 0.0
    dict for {cell value} [liberty::leakage $text [dict keys $counts]] {
        set nanowatts [expr {$nanowatts + [dict get $counts $cell] * $value}]
    }
    return [dict create current_ua [expr {$nanowatts * 1e-3 / $file_vdd}] \
        file [file tail $path] temp $file_temp vdd $file_vdd cells [tcl::mathop::+ {*}[dict values $counts]]]
}
