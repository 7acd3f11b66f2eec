set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
file delete $report

set lines {}
foreach corner $::env(CORNERS) {
    foreach {check min_max} {setup -max hold -min} {
        set slack [sta::worst_slack -corner $corner $min_max]
        # an unconstrained design reports an infinite slack
        if {abs($slack) > 1e6} {
            error "corner_slack: no constrained $check path at $corner"
        }
        lappend lines [format "%s %s %.4f" $check $corner $slack]
    }
}

set channel [open $report w]
puts $channel [join $lines \n]
close $channel
