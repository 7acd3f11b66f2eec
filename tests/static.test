package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench measure static.tcl]
source [file join $root tests synthetic.tcl]

# Static sweep of 127 units of 10 uA into two 200 ohm loads; errors maps a unit to its
# relative error, swap puts the units on the other side.
proc static_rows {errors {swap 0}} {
    set rows {}
    for {set code 0} {$code < 128} {incr code} {
        set on 0.0
        set off 0.0
        for {set unit 0} {$unit < 127} {incr unit} {
            set current [expr {10e-6 * (1.0 + ([dict exists $errors $unit] ? [dict get $errors $unit] : 0.0))}]
            if {$unit < $code} {
                set on [expr {$on + $current}]
            } else {
                set off [expr {$off + $current}]
            }
        }
        if {$swap} {
            lassign [list $off $on] on off
        }
        lappend rows [list $code $code [expr {200.0 * $on}] [expr {200.0 * $off}] [expr {$on + $off}]]
    }
    return $rows
}

# Time record of the sweep: 20 ns a code, the code column stepping at each slot's start, and the
# outputs holding the previous code's values for the first 5 ns of each slot.
proc static_record {rows} {
    set record {}
    set previous [lrange [lindex $rows 0] 2 end]
    set index 0
    foreach row $rows {
        lassign $row sweep code
        set values [lrange $row 2 end]
        for {set step 0} {$step < 20} {incr step} {
            set time [expr {($index * 20 + $step) * 1e-9}]
            set shown [expr {$step < 5 ? $previous : $values}]
            set level [expr {$step == 0 && $index > 0 ? $code - 0.5 : $code}]
            lappend record [list $time $level {*}$shown]
        }
        set previous $values
        incr index
    }
    return $record
}

proc run_static {rows} {
    set folder [tcltest::makeDirectory static_run]
    synthetic::write [file join $folder static.txt] {time code v(outp) v(outn) i(vsso)} [static_record $rows]
    set output [exec tclsh [file join $::root bench measure static.tcl] $folder]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

test static-ideal-1 {ideal units: no error, 1.27 mA both ways} -body {
    set figures [run_static [static_rows {}]]
    list [expr {[dict get $figures dnl_lsb] < 1e-6}] [expr {[dict get $figures inl_lsb] < 1e-6}] \
        [format %.4f [dict get $figures ifs_ma]] [format %.4f [dict get $figures ifs_zero_ma]]
} -result {1 1 1.2700 1.2700}

test static-dnl-1 {one unit 30 % high gives DNL 0.3 at its code, less the LSB it adds} -body {
    set figures [run_static [static_rows {64 0.3}]]
    set expected [expr {1.3 * 127 / 127.3 - 1}]
    expr {abs([dict get $figures dnl_lsb] - $expected) < 1e-4}
} -result 1

test static-inl-1 {a row of 16 units 2 % high bows the curve} -body {
    set errors {}
    for {set unit 48} {$unit < 64} {incr unit} {
        dict set errors $unit 0.02
    }
    set figures [run_static [static_rows $errors]]
    # end-point INL at code 64: 16 * 0.02 * (1 - 64/127) LSB, with the LSB grown by 0.32/127
    set lsb [expr {(127 + 0.32) / 127.0}]
    set expected [expr {(64 + 0.32) / $lsb - 64}]
    expr {abs([dict get $figures inl_lsb] - $expected) < 1e-3}
} -result 1

test static-dnl-2 {the worst DNL of two, in either order} -body {
    set first [run_static [static_rows {20 -0.45 100 0.2}]]
    set second [run_static [static_rows {20 0.2 100 -0.45}]]
    list [format %.2f [dict get $first dnl_lsb]] [format %.2f [dict get $second dnl_lsb]]
} -result {0.45 0.45}

test static-sign-1 {swapped outputs give a negative full scale} -body {
    set figures [run_static [static_rows {} 1]]
    list [format %.4f [dict get $figures ifs_ma]] [format %.4f [dict get $figures ifs_zero_ma]]
} -result {-1.2700 -1.2700}

test static-off-1 {an off switch that leaks 4 % shows in the full scale} -body {
    set rows {}
    foreach row [static_rows {}] {
        lassign $row sweep code outp outn total
        set leak [expr {0.04 * ($outp - $outn) / 2.0}]
        lappend rows [list $sweep $code [expr {$outp - $leak}] [expr {$outn + $leak}] $total]
    }
    set figures [run_static $rows]
    format %.4f [dict get $figures ifs_ma]
} -result 1.2192

# Sparse record as ngspice writes it: 8 ns a code, time points only at the 2 ns edge's two
# corners and 3 ns later, so the step across the edge already carries the next code's value.
proc static_sparse_record {rows} {
    set record {}
    set previous [lrange [lindex $rows 0] 2 end]
    set index 0
    foreach row $rows {
        lassign $row sweep code
        set values [lrange $row 2 end]
        set start [expr {$index * 8e-9}]
        if {$index == 0} {
            lappend record [list 0.0 $code {*}$values]
        } else {
            lappend record [list $start [expr {$code - 1}] {*}$previous]
            lappend record [list [expr {$start + 2e-9}] $code {*}$values]
        }
        lappend record [list [expr {$start + 5e-9}] $code {*}$values]
        set previous $values
        incr index
    }
    lappend record [list [expr {$index * 8e-9}] 127 {*}$previous]
    return $record
}

test static-guard-1 {a time step across the next code's edge stays out of the average} -body {
    set folder [tcltest::makeDirectory static_sparse]
    synthetic::write [file join $folder static.txt] {time code v(outp) v(outn) i(vsso)} \
        [static_sparse_record [static_rows {}]]
    set output [exec tclsh [file join $root bench measure static.tcl] $folder]
    regexp {dnl_lsb = (\S+)} $output -> dnl
    regexp {inl_lsb = (\S+)} $output -> inl
    list [expr {$dnl < 1e-4}] [expr {$inl < 1e-4}]
} -result {1 1}

# Record with the deck's timing: 6 ns codes and 10 ns for the first code of a row, the code column
# stepping 1 ns into each code, the outputs 0.3 ns later, a point every 0.5 ns.
proc static_deck_record {rows} {
    set centres {}
    set start 6e-9
    for {set code 1} {$code < 128} {incr code} {
        lappend centres [expr {$start + 1e-9}]
        set start [expr {$start + ($code % 16 == 0 ? 10e-9 : 6e-9)}]
    }
    set record {}
    for {set tick 0} {$tick * 0.5e-9 <= $start + 1e-12} {incr tick} {
        set time [expr {$tick * 0.5e-9}]
        set code 0
        set shown 0
        foreach centre $centres {
            incr code [expr {$centre <= $time + 1e-12}]
            incr shown [expr {$centre + 0.3e-9 <= $time + 1e-12}]
        }
        lappend record [list $time $code {*}[lrange [lindex $rows $shown] 2 end]]
    }
    return $record
}

test static-timing-1 {longer codes at the row boundaries: ideal units, then one unit 30 % high} -body {
    set result {}
    foreach errors {{} {64 0.3}} {
        set folder [tcltest::makeDirectory static_timing]
        synthetic::write [file join $folder static.txt] {time code v(outp) v(outn) i(vsso)} \
            [static_deck_record [static_rows $errors]]
        set output [exec tclsh [file join $root bench measure static.tcl] $folder]
        regexp {dnl_lsb = (\S+)} $output -> dnl
        lappend result [format %.4f $dnl]
    }
    set result
} -result [list 0.0000 [format %.4f [expr {1.3 * 127 / 127.3 - 1}]]]

test static-missing-1 {a sweep with a code missing fails} -body {
    run_static [lreplace [static_rows {}] 50 50]
} -returnCodes error -match glob -result {*lasts less than*}

test static-missing-2 {codes out of order fail} -body {
    set rows [static_rows {}]
    set swapped [lreplace $rows 10 11 [lindex $rows 11] [lindex $rows 10]]
    run_static $swapped
} -returnCodes error -match glob -result {*begins 2 times*}

test static-window-1 {a record too short for the window fails} -body {
    set folder [tcltest::makeDirectory static_short]
    set record {}
    for {set code 0} {$code < 128} {incr code} {
        lappend record [list [expr {$code * 1e-9}] $code 0.1 0.1 1e-3]
    }
    synthetic::write [file join $folder static.txt] {time code v(outp) v(outn) i(vsso)} $record
    exec tclsh [file join $root bench measure static.tcl] $folder
} -returnCodes error -match glob -result {*window*}

test static-missing-3 {no record fails} -body {
    set folder [tcltest::makeDirectory static_none]
    file delete -force {*}[glob -nocomplain [file join $folder *]]
    exec tclsh [file join $root bench measure static.tcl] $folder
} -returnCodes error -match glob -result {*cannot read*}

test static-garbled-1 {a missing column fails} -body {
    set folder [tcltest::makeDirectory static_garbled]
    synthetic::write [file join $folder static.txt] {time code v(outp) v(outn)} \
        [lmap row [static_record [static_rows {}]] {lrange $row 0 3}]
    exec tclsh [file join $root bench measure static.tcl] $folder
} -returnCodes error -match glob -result {*no column i(vsso)*}

cleanupTests
