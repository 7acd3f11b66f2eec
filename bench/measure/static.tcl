# Static transfer curve: linearity, full scale and its sign

set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here linearity.tcl]

namespace eval static {}

# Differential full scale in mA: the VSSO current times the share that OUTP carries over OUTN.
proc static::differential_ma {current outp outn} {
    set sum [expr {$outp + $outn}]
    if {$sum <= 0.0} {
        error "static: no output voltage to split the VSSO current"
    }
    return [expr {1e3 * $current * ($outp - $outn) / $sum}]
}

proc static::measure {path} {
    set table [wave::read $path]
    set codes [wave::column $table code]
    set outp [wave::column $table v(outp)]
    set outn [wave::column $table v(outn)]
    set current [wave::column $table i(vsso)]

    if {[llength $codes] != 128} {
        error "static: expected 128 codes, found [llength $codes]"
    }
    set expected 0
    foreach code $codes {
        if {abs($code - $expected) > 1e-6} {
            error "static: code $expected missing or out of order (found $code)"
        }
        incr expected
    }

    set differential {}
    foreach p $outp n $outn {
        lappend differential [expr {$p - $n}]
    }
    set result [linearity::endpoint $differential]

    dict set result ifs_ma [static::differential_ma \
        [lindex $current end] [lindex $outp end] [lindex $outn end]]
    # code 0 must give the same full scale with the opposite sign
    dict set result ifs_zero_ma [expr {-[static::differential_ma \
        [lindex $current 0] [lindex $outp 0] [lindex $outn 0]]}]
    return $result
}

proc static::main {folder} {
    set result [static::measure [file join $folder static.txt]]
    puts [format "dnl_lsb = %.5f" [dict get $result dnl_max]]
    puts [format "inl_lsb = %.5f" [dict get $result inl_max]]
    puts [format "ifs_ma = %.6f" [dict get $result ifs_ma]]
    puts [format "ifs_zero_ma = %.6f" [dict get $result ifs_zero_ma]]
}

if {[wave::is_main [info script]]} {
    wave::main static static::main
}
