# PWL source lines for code and reset stimuli

proc pwl_line {name node levels times edge} {
    set points [list 0 [lindex $levels 0]]
    set level [lindex $levels 0]
    foreach time $times next [lrange $levels 1 end] {
        if {$next != $level} {
            lappend points [format %.1fn [expr {$time * 1e9}]] $level [format %.1fn [expr {($time + $edge) * 1e9}]] $next
            set level $next
        }
    }
    return [pwl_text $name $node $points]
}

# Source line for time-value pairs, wrapped at 96 columns.
proc pwl_text {name node points} {
    set text "$name $node 0 pwl("
    set column [string length $text]
    foreach {time value} $points {
        set item "$time $value "
        if {$column + [string length $item] > 96} {
            append text "\n+ "
            set column 2
        }
        append text $item
        incr column [string length $item]
    }
    return "[string trimright $text])"
}

# Behavioural source line for a staircase with tanh edges, which sets no breakpoints: each level
# change from levels(i) to levels(i+1) is centred at times(i) + edge/2 with time constant tau, so
# the line is 0.7 % of the way there at the start of the old linear edge. Levels are numbers in
# units of scale, a number or a {parameter}.
proc edge_line {name node levels times edge tau scale} {
    set terms {}
    set level [lindex $levels 0]
    foreach time $times next [lrange $levels 1 end] {
        set change [expr {$next - $level}]
        if {$change != 0} {
            set centre [format %.1fn [expr {($time + $edge / 2.0) * 1e9}]]
            set term "(1+tanh((time-$centre)/[format %gn [expr {$tau * 1e9}]]))"
            if {$change != 1 && $change != -1} {
                set term "[expr {abs($change)}]*$term"
            }
            lappend terms [expr {$change < 0 ? "-" : "+"}] $term
            set level $next
        }
    }
    set base [lindex $levels 0]
    if {[llength $terms] == 0} {
        return "$name $node 0 v = [expr {$scale eq "1" ? $base : "$scale*$base"}]"
    }
    # the first term keeps its sign only when it is negative
    if {[lindex $terms 0] eq "+"} {
        set terms [lrange $terms 1 end]
    }
    set text "$name $node 0 v = "
    if {$scale ne "1"} {
        append text "$scale*"
    }
    append text [expr {$base == 0 ? "0.5*(" : "($base+0.5*("}]
    set column [string length $text]
    foreach item $terms {
        if {$column + [string length $item] > 96} {
            append text "\n+ "
            set column 2
        }
        append text $item
        incr column [string length $item]
    }
    return [expr {$base == 0 ? "$text)" : "$text))"}]
}
