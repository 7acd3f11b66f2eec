set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]

namespace eval hold {
    variable window 20e-9      ;# how long after a CLK rise the latch clock and the lines are read
}

# From the latch clock's rise at the cells to the first row or column line change after each CLK
# rise, the smallest over the rises. Every line must move after every rise, because a line that
# stays put would drop out of the margin unseen.
proc hold::margin {table} {
    variable window
    set times [wave::column $table time]
    set clock [wave::column $table clk]
    set latch_names [lsearch -all -inline -regexp [dict keys $table] {^clkl[0-9]+$}]
    set data_names [lsearch -all -inline -regexp [dict keys $table] {^(rt|ct)[0-9]+$}]
    if {[llength $latch_names] != 1} {
        error "hold: the record needs exactly one latch clock (clkl*), not [llength $latch_names]"
    }
    if {[llength $data_names] == 0} {
        error "hold: the record has no row or column lines"
    }
    set latch [wave::column $table [lindex $latch_names 0]]

    # Every edge is read at half of CLK's high level. CLK comes from the bench's source, while the
    # latch clock and the lines overshoot their supply by up to 70 mV at the cells.
    set threshold [expr {0.5 * [tcl::mathfunc::max {*}$clock]}]

    set rises [wave::crossings $times $clock $threshold rise]
    if {[llength $rises] == 0} {
        error "hold: CLK never rises"
    }
    set worst {}
    foreach rise $rises {
        set end [expr {$rise + $window}]
        set close {}
        foreach time [wave::crossings $times $latch $threshold rise] {
            if {$time > $rise && $time < $end && ($close eq {} || $time > $close)} {
                set close $time
            }
        }
        if {$close eq {}} {
            error "hold: the latch clock does not rise after the CLK rise at $rise"
        }

        set first {}
        foreach name $data_names {
            set column [wave::column $table $name]
            set moved 0
            foreach direction {rise fall} {
                foreach time [wave::crossings $times $column $threshold $direction] {
                    if {$time > $rise && $time < $end} {
                        set moved 1
                        if {$first eq {} || $time < $first} {
                            set first $time
                        }
                    }
                }
            }
            if {!$moved} {
                error "hold: $name does not change after the CLK rise at $rise"
            }
        }

        set margin [expr {$first - $close}]
        if {$worst eq {} || $margin < $worst} {
            set worst $margin
        }
    }
    return $worst
}

proc hold::main {folder} {
    set table [wave::read [file join $folder hold.txt]]
    puts [format "hold_ns = %.4f" [expr {1e9 * [hold::margin $table]}]]
}

if {[wave::is_main [info script]]} {
    wave::main hold hold::main
}
