source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval decoder {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable benches {
        savtx_decoder_tb        failures
        savtx_decoder_reset_tb  unknown_bits
    }
}

# FIGURES
# The count printed once as "NAME = N" in a log. Anything else is an error.
proc decoder::figure {text name} {
    set lines [regexp -all -inline -line "^$name = .*\$" $text]
    if {[llength $lines] == 0} {
        error "no $name in the simulator's output"
    }
    if {[llength $lines] > 1} {
        error "$name printed [llength $lines] times"
    }
    if {![regexp "^$name = (\[0-9\]+)\$" [lindex $lines 0] -> value]} {
        error "garbled $name: [lindex $lines 0]"
    }
    return [scan $value %d]
}

# SIMULATOR CALLS
# Runs a command and returns its output. A non-zero status raises an error that carries the output.
proc decoder::call {log args} {
    set status [catch {exec {*}$args 2>@1} output options]
    set channel [open $log a]
    puts $channel "% $args\n$output"
    close $channel
    if {$status != 0} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "[lindex $args 0] did not run: $output"
        }
        return -code error -errorcode SIMULATOR $output
    }
    return $output
}

# RUN
proc decoder::run {folder} {
    variable root
    variable benches
    file mkdir $folder

    set failed {}
    foreach {bench name} $benches {
        set log [file join $folder $bench.log]
        file delete $log
        set image [file join $folder $bench.vvp]
        set sources [list [file join $root rtl savtx_decoder.sv] [file join $root bench decoder $bench.sv]]

        if {[catch {call $log iverilog -g2012 -Wall -Wno-timescale -o $image {*}$sources} message]} {
            puts stderr "$bench: iverilog failed\n$message"
            lappend failed $bench
            continue
        }

        # vvp stops with a non-zero status on $fatal, and the figure printed before it still counts
        set status [catch {call $log vvp -n $image} output]
        if {[catch {figure $output $name} value]} {
            puts stderr "$bench: $value"
            lappend failed $bench
        } else {
            puts "$name = $value"
        }
        if {$status != 0} {
            puts stderr "$bench: vvp failed\n$output"
            if {$bench ni $failed} {
                lappend failed $bench
            }
        }
    }
    if {[llength $failed] > 0} {
        error "failed: [join $failed {, }]"
    }
}

if {[wave::is_main [info script]]} {
    wave::main decoder decoder::run
}
