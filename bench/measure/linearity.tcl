# End-point linearity of a code-ordered transfer curve

package provide savtx::linearity 1.0

namespace eval linearity {}

# Values are the outputs for codes 0, 1, ... in order. Returns a dict with the LSB, the INL and
# DNL lists in LSB, and their largest magnitudes.
proc linearity::endpoint {values} {
    set count [llength $values]
    if {$count < 3} {
        error "linearity: need at least 3 codes, have $count"
    }
    set first [lindex $values 0]
    set last [lindex $values end]
    set lsb [expr {double($last - $first) / ($count - 1)}]
    if {$lsb == 0.0} {
        error "linearity: end points are equal, no LSB"
    }

    set inl {}
    set dnl {}
    set worst_inl 0.0
    set worst_dnl 0.0
    set previous $first
    set code 0
    foreach value $values {
        set error_inl [expr {($value - $first) / $lsb - $code}]
        lappend inl $error_inl
        set worst_inl [expr {max($worst_inl, abs($error_inl))}]
        if {$code > 0} {
            set error_dnl [expr {($value - $previous) / $lsb - 1.0}]
            lappend dnl $error_dnl
            set worst_dnl [expr {max($worst_dnl, abs($error_dnl))}]
        }
        set previous $value
        incr code
    }
    return [dict create lsb $lsb inl $inl dnl $dnl inl_max $worst_inl dnl_max $worst_dnl]
}

# Distance in LSB of each (code, value) pair from the line through two end-point values.
proc linearity::line_error {pairs zero full codes} {
    set lsb [expr {double($full - $zero) / $codes}]
    if {$lsb == 0.0} {
        error "linearity: end points are equal, no LSB"
    }
    set worst 0.0
    foreach {code value} $pairs {
        set worst [expr {max($worst, abs(($value - $zero) / $lsb - $code))}]
    }
    return $worst
}
