# Static transfer curve: linearity, full scale and its sign

set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here linearity.tcl]

namespace eval static {
    variable window 2e-9      ;# averaging window at the end of each code
    variable guard 1e-9       ;# the code lines start to move this long before the code column
    variable codes 128
}

# Differential full scale in mA: the VSSO current times the share that OUTP carries over OUTN.
proc static::differential_ma {current outp outn} {
    set sum [expr {$outp + $outn}]
    if {$sum <= 0.0} {
        error "static: no output voltage to split the VSSO current"
    }
    return [expr {1e3 * $current * ($outp - $outn) / $sum}]
}

# End of the averaging window of each code. The code column steps from k to k+1 at the end of
# code k; the last code ends with the record.
# The window stops a guard before each step, because the code column crosses half-way through the
# lines' edge and a long time step across that edge would carry the next code into the average.
proc static::code_ends {table} {
    variable window
    variable guard
    variable codes
    set times [wave::column $table time]
    set code [wave::column $table code]
    set ends {}
    for {set step 1} {$step < $codes} {incr step} {
        set crossing [wave::crossings $times $code [expr {$step - 0.5}] rise]
        if {[llength $crossing] != 1} {
            error "static: code $step begins [llength $crossing] times in the record"
        }
        lappend ends [expr {[lindex $crossing 0] - $guard}]
    }
    lappend ends [lindex $times end]
    set previous [lindex $times 0]
    foreach end $ends {
        if {$end - $window <= $previous} {
            error "static: a code lasts less than the [expr {$window * 1e9}] ns window"
        }
        set previous $end
    }
    return $ends
}

# Averages of each column over the window that ends each code.
proc static::settled {table names} {
    variable window
    set times [wave::column $table time]
    set ends [static::code_ends $table]
    set result {}
    foreach name $names {
        set column [wave::column $table $name]
        set values {}
        foreach end $ends {
            lappend values [wave::mean $times $column [expr {$end - $window}] $end]
        }
        dict set result $name $values
    }
    return $result
}

proc static::measure {path} {
    set table [wave::read $path]
    set settled [static::settled $table {v(outp) v(outn) i(vsso)}]
    set outp [dict get $settled v(outp)]
    set outn [dict get $settled v(outn)]
    set current [dict get $settled i(vsso)]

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
