source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval flow {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable corners {slow fast}
    variable reports build/flow/reports/sky130hd/savtx_decoder/base
    variable logs build/flow/logs/sky130hd/savtx_decoder/base
}

# REPORTS
proc flow::read_report {path} {
    if {![file readable $path]} {
        error "no report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# SLACK
# Lines "CHECK CORNER SLACK" from flow/corner_slack.tcl; returns a dict CHECK -> CORNER -> slack.
# Every check needs every corner once, and any other line is an error.
proc flow::slacks {text corners} {
    set slacks {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(setup|hold) (\S+) (-?[0-9]+\.[0-9]+)$} $line -> check corner slack]} {
            error "garbled slack line: $line"
        }
        if {$corner ni $corners} {
            error "unknown corner $corner: $line"
        }
        if {[dict exists $slacks $check $corner]} {
            error "$check slack at $corner printed twice"
        }
        dict set slacks $check $corner $slack
    }
    foreach check {setup hold} {
        foreach corner $corners {
            if {![dict exists $slacks $check $corner]} {
                error "no $check slack at $corner"
            }
        }
    }
    return $slacks
}

proc flow::worst {slacks check} {
    return [tcl::mathfunc::min {*}[dict values [dict get $slacks $check]]]
}

# ROUTING
# The detailed router's count after its last pass, once in the stage's metrics. The keys with
# __iter: are the passes before it.
proc flow::violations {text} {
    set name detailedroute__route__drc_errors
    set lines [regexp -all -inline -line "^\\s*\"$name\":.*\$" $text]
    if {[llength $lines] == 0} {
        error "no $name in the router's metrics"
    }
    if {[llength $lines] > 1} {
        error "$name printed [llength $lines] times"
    }
    if {![regexp "^\\s*\"$name\": (\[0-9\]+),?\\s*\$" [lindex $lines 0] -> count]} {
        error "garbled $name: [string trim [lindex $lines 0]]"
    }
    return [scan $count %d]
}

# FIGURES
proc flow::figures {slack_report route_metrics} {
    variable corners
    set slacks [slacks [read_report $slack_report] $corners]
    set count [violations [read_report $route_metrics]]
    return [list \
        setup_slack_ns [format %.4f [worst $slacks setup]] \
        hold_slack_ns [format %.4f [worst $slacks hold]] \
        route_violations $count]
}

# RUN
# The flow script empties build/flow first, so every report read here is from this run.
proc flow::run {folder} {
    variable root
    variable reports
    variable logs
    file mkdir $folder
    set log [file join $folder flow.log]

    if {[catch {exec bash [file join $root flow run.sh] >& $log}]} {
        set channel [open $log r]
        set tail [lrange [split [string trimright [read $channel]] \n] end-20 end]
        close $channel
        error "flow/run.sh failed, log in $log:\n[join $tail \n]"
    }

    set slack_report [file join $root $reports 6_corner_slack.rpt]
    set route_metrics [file join $root $logs 5_2_route.json]
    set figures [figures $slack_report $route_metrics]
    file copy -force $slack_report $folder
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[wave::is_main [info script]]} {
    wave::main flow flow::run
}
