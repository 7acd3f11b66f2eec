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
