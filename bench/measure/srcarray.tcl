# Unit currents of the source array

set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]

namespace eval srcarray {
    variable units 127
}

# Unit currents in A, S0 to S126 in order, from the table of drain senses.
proc srcarray::currents {table} {
    variable units
    set currents {}
    for {set k 0} {$k < $units} {incr k} {
        set column [wave::column $table i(vs$k)]
        if {[llength $column] != 1} {
            error "srcarray: i(vs$k) holds [llength $column] values, expected one operating point"
        }
        lappend currents [lindex $column 0]
    }
    return $currents
}

# Mean, one-sigma and full spread of the currents; sigma and spread relative to the mean.
proc srcarray::statistics {currents} {
    set count [llength $currents]
    if {$count < 2} {
        error "srcarray: [llength $currents] unit currents"
    }
    set sum 0.0
    foreach current $currents {
        set sum [expr {$sum + $current}]
    }
    set mean [expr {$sum / $count}]
    if {$mean <= 0.0} {
        error "srcarray: the units source no current (mean $mean A)"
    }
    set squares 0.0
    foreach current $currents {
        set squares [expr {$squares + ($current - $mean) ** 2}]
    }
    set sorted [lsort -real $currents]
    return [dict create \
        mean $mean \
        sum $sum \
        sigma [expr {sqrt($squares / ($count - 1)) / $mean}] \
        spread [expr {([lindex $sorted end] - [lindex $sorted 0]) / $mean}]]
}

proc srcarray::main {folder} {
    set table [wave::read [file join $folder srcarray.txt]]
    set result [srcarray::statistics [srcarray::currents $table]]
    set dummy [lindex [wave::column $table i(vsdum)] 0]
    puts [format "unit_ua = %.5f" [expr {1e6 * [dict get $result mean]}]]
    puts [format "sum_ma = %.6f" [expr {1e3 * [dict get $result sum]}]]
    puts [format "sigma_pct = %.5f" [expr {100 * [dict get $result sigma]}]]
    puts [format "spread_pct = %.5f" [expr {100 * [dict get $result spread]}]]
    puts [format "dummy_ua = %.5f" [expr {1e6 * $dummy}]]
}

if {[wave::is_main [info script]]} {
    wave::main srcarray srcarray::main
}
