# Synthetic records in the layout that ngspice's wrdata writes

namespace eval synthetic {
    variable period 50e-9
    variable high 1.8
}

proc synthetic::write {path names rows} {
    set channel [open $path w]
    puts $channel " [join $names {  }]"
    foreach row $rows {
        set fields {}
        foreach value $row {
            lappend fields [format %.12e $value]
        }
        puts $channel " [join $fields {  }]"
    }
    close $channel
    return $path
}

# Square wave with 1 ns linear edges, high in the first half of each period, delayed by shift.
proc synthetic::clock {time shift {period {}}} {
    variable high
    if {$period eq {}} {
        set period $synthetic::period
    }
    set phase [expr {fmod($time - $shift + 10 * $period, $period)}]
    set half [expr {0.5 * $period}]
    set ramp 0.5e-9
    if {$phase < $ramp} {
        return [expr {$high * (0.5 + 0.5 * $phase / $ramp)}]
    } elseif {$phase < $half - $ramp} {
        return $high
    } elseif {$phase < $half + $ramp} {
        return [expr {$high * (0.5 - 0.5 * ($phase - $half) / $ramp)}]
    } elseif {$phase < $period - $ramp} {
        return 0.0
    }
    return [expr {$high * (0.5 * ($phase - $period) / $ramp + 0.5)}]
}

# Converter record at 20 MHz. Code i is launched 1 ns after falling edge i and put out at falling
# edge i+1; the output settles exponentially with tau. offsets maps a code to its error in LSB.
# The auxiliary record has one latch clock (latch after CLK), one data line that moves hold after
# it in every period, and VSWH dropping by droop for 5 ns after every falling edge.
proc synthetic::dac {codes lsb tau offsets {hold 1.8e-9} {latch 0.7e-9} {droop 0.03}} {
    variable period
    variable high
    set count [llength $codes]
    set levels {}
    foreach code [linsert $codes 0 0] {
        set error [expr {[dict exists $offsets $code] ? [dict get $offsets $code] : 0.0}]
        lappend levels [expr {($code + $error - 63.5) * $lsb}]
    }

    set rows {}
    set aux {}
    set end [expr {($count + 1.5) * $period}]
    for {set step 0} {$step * 0.25e-9 <= $end} {incr step} {
        set time [expr {$step * 0.25e-9}]

        # falling edge k lies at (k + 1/2) period and puts out level k (code k-1)
        set k [expr {int(floor($time / $period - 0.5))}]
        if {$k < 1} {
            set output [lindex $levels 0]
        } else {
            set target [lindex $levels [expr {min($k, $count)}]]
            set before [lindex $levels [expr {min($k - 1, $count)}]]
            set since [expr {$time - ($k + 0.5) * $period}]
            set output [expr {$target + ($before - $target) * exp(-$since / $tau)}]
        }

        set launched [expr {int(floor(($time - 1e-9) / $period - 0.5))}]
        set code [expr {$launched < 0 ? 0 : [lindex $codes [expr {min($launched, $count - 1)}]]}]
        set row [list $time [synthetic::clock $time 0.0] [expr {$time > 10e-9 ? $high : 0.0}]]
        for {set bit 0} {$bit < 7} {incr bit} {
            lappend row [expr {($code >> $bit) & 1 ? $high : 0.0}]
        }
        lappend row $output
        lappend rows $row

        set data [synthetic::clock $time [expr {$latch + $hold}] [expr {2 * $period}]]
        set after_fall [expr {fmod($time + 0.5 * $period, $period)}]
        set vswh [expr {1.2 - ($after_fall > 0.5e-9 && $after_fall < 5e-9 ? $droop : 0.0)}]
        lappend aux [list $time [synthetic::clock $time $latch] $data $vswh]
    }
    return [list $rows $aux]
}

proc synthetic::dac_files {folder codes lsb tau offsets args} {
    lassign [synthetic::dac $codes $lsb $tau $offsets {*}$args] rows aux
    synthetic::write [file join $folder dac.txt] \
        {time clk rstn code0 code1 code2 code3 code4 code5 code6 vdiff} $rows
    synthetic::write [file join $folder dac_aux.txt] {time clkl0 ct1 vswh} $aux

    # supplies: 3 mW analog and 0.5 mW latch inside the marked span, twice that outside it
    set power {}
    foreach row $rows {
        set time [lindex $row 0]
        set inside [expr {$time > 200e-9 && $time < 600e-9}]
        set scale [expr {$inside ? 1.0 : 2.0}]
        lappend power [list $time [expr {$inside ? 1.0 : 0.0}] [expr {3e-3 * $scale}] \
            [expr {0.5e-3 * $scale}] [expr {0.2e-3 * $scale}]]
    }
    synthetic::write [file join $folder dac_power.txt] {time sine analog latch digital} $power
}
