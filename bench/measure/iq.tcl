set here [file dirname [file normalize [info script]]]
source [file join $here dac.tcl]

namespace eval iq {
    variable channels {i q}
}

# Settled error of one channel's record, read as the whole-DAC bench reads its own: every code
# against the line through that channel's codes 0 and 127.
proc iq::error_lsb {path} {
    set samples [dac::samples [wave::read $path]]
    return [list [dac::error_lsb $samples] [llength $samples]]
}

proc iq::main {folder} {
    variable channels
    set results {}
    foreach channel $channels {
        set path [file join $folder iq_$channel.txt]
        if {[catch {iq::error_lsb $path} result]} {
            error "iq: channel [string toupper $channel]: $result"
        }
        dict set results $channel $result
    }

    set worst {}
    dict for {channel result} $results {
        lassign $result error count
        puts [format "error_%s_lsb = %.5f" $channel $error]
        puts "codes_converted_$channel = $count"
        if {$worst eq {} || $error > $worst} {
            set worst $error
        }
    }
    puts [format "iq_error_lsb = %.5f" $worst]
}

if {[wave::is_main [info script]]} {
    wave::main iq iq::main
}
