# Continuation lines of a long SPICE card, at most 96 characters wide

proc wrap {words} {
    set lines {}
    set line {}
    foreach word $words {
        if {[string length "$line $word"] > 96} {
            lappend lines $line
            set line "+"
        }
        append line " " $word
    }
    lappend lines $line
    return [string trim [join $lines \n]]
}
