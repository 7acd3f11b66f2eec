package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench measure trim.tcl]

# A channel's transfer: full scale at mid code times (1 + step (code - 32)).
proc transfer {middle step} {
    lmap code [lsearch -all [lrepeat 64 x] x] {expr {$middle * (1.0 + $step * ($code - 32))}}
}

# A sweep table as the deck's wrdata writes it, codes from first on. Per channel: the load currents, the output
# voltages and 127 unit currents, each code's currents scaled by its own factor.
proc sweep_file {path rows scales_i scales_q {first 0}} {
    set names [list v-sweep]
    foreach channel {i q} {
        lappend names i(vreturnp_$channel) i(vreturnn_$channel) v(outp_$channel) v(outn_$channel)
        for {set k 0} {$k < 127} {incr k} {
            lappend names v.xchan_$channel.vs$k#branch
        }
    }
    set channel [open $path w]
    puts $channel [join $names]
    for {set row 0} {$row < $rows} {incr row} {
        set line [list [expr {$first + $row}]]
        foreach scale [list [lindex $scales_i $row] [lindex $scales_q $row]] {
            # 64 units into 200 ohm and 63 into 202 ohm, 10 uA each
            set into_p [expr {64e-5 * $scale}]
            set into_n [expr {63e-5 * $scale}]
            lappend line $into_p $into_n [expr {200.0 * $into_p}] [expr {202.0 * $into_n}]
            for {set k 0} {$k < 127} {incr k} {
                lappend line [expr {1e-5 * $scale}]
            }
        }
        puts $channel [join $line]
    }
    close $channel
}

set folder [makeDirectory trim_cases]

test trim-difference-1 {percent of the mean} -body {
    format %.4f [trim::difference_pct 1.01 0.99]
} -result 2.0000

test trim-difference-2 {the same in both orders} -body {
    expr {[trim::difference_pct 0.5 0.505] == [trim::difference_pct 0.505 0.5]}
} -result 1

test trim-steps-1 {a straight transfer steps by its step} -body {
    set steps [trim::steps_pct [transfer 0.5 0.0013]]
    list [llength $steps] [format %.4f [tcl::mathfunc::min {*}$steps]] [format %.4f [tcl::mathfunc::max {*}$steps]]
} -result {63 0.1300 0.1300}

test trim-steps-2 {a falling transfer gives steps of the wrong sign} -body {
    # mid code of the reversed list holds code 31's value, 0.9987 of the old middle
    format %.4f [lindex [trim::steps_pct [lreverse [transfer 0.5 0.0013]]] 0]
} -result -0.1302

test trim-steps-3 {one backward step is found among forward ones} -body {
    set fullscale [transfer 0.5 0.0013]
    lset fullscale 16 [expr {[lindex $fullscale 15] - 0.5 * 0.0026}]
    set steps [trim::steps_pct $fullscale]
    list [format %.4f [lindex $steps 15]] [format %.4f [tcl::mathfunc::min {*}$steps]]
} -result {-0.2600 -0.2600}

test trim-span-1 {the smaller half span, lower side} -body {
    set fullscale [transfer 0.5 0.0013]
    lset fullscale 0 [expr {0.5 * (1 - 0.03)}]
    format %.4f [trim::span_pct $fullscale]
} -result 3.0000

test trim-span-2 {the smaller half span, upper side} -body {
    set fullscale [transfer 0.5 0.0013]
    lset fullscale 63 [expr {0.5 * (1 + 0.025)}]
    format %.4f [trim::span_pct $fullscale]
} -result 2.5000

test trim-search-1 {Q one percent high: both move toward the mean} -body {
    set fullscale_i [transfer 0.500 0.0013]
    set fullscale_q [transfer 0.505 0.0013]
    lassign [trim::search $fullscale_i $fullscale_q $fullscale_i $fullscale_q] code_i code_q
    list $code_i $code_q [expr {[trim::difference_pct [lindex $fullscale_i $code_i] [lindex $fullscale_q $code_q]] < 0.065}]
} -result {38 30 1}

test trim-search-2 {I high: the codes swap sides} -body {
    set high [transfer 0.505 0.0013]
    set low [transfer 0.500 0.0013]
    lassign [trim::search $high $low $high $low] code_i code_q
    list $code_i $code_q
} -result {30 38}

test trim-search-3 {equal channels stay at mid code} -body {
    set same [transfer 0.5 0.0013]
    trim::search $same $same $same $same
} -result {32 32}

test trim-search-4 {the pair beats the nearest codes alone} -body {
    # Q 0.4 step above I: the nearest codes leave 0.4 step, one code apart leaves 0.6 and the
    # other way round 0.4; the search must not end worse than setting both to the target
    set fullscale_i [transfer 0.5 0.0013]
    set fullscale_q [transfer [expr {0.5 * (1 + 0.4 * 0.0013)}] 0.0013]
    lassign [trim::search $fullscale_i $fullscale_q $fullscale_i $fullscale_q] code_i code_q
    expr {[trim::difference_pct [lindex $fullscale_i $code_i] [lindex $fullscale_q $code_q]] <= 0.4 * 0.13 + 1e-9}
} -result 1

test trim-search-5 {transfers of different lengths} -body {
    set whole [transfer 0.5 0.0013]
    trim::search $whole [lrange $whole 0 30] $whole $whole
} -returnCodes error -match glob -result {trim: transfers of 64 and 31 codes}

test trim-search-6 {a tone gain 0.17 % apart pulls the full scale off its match} -body {
    # equal full scales, but Q's tone gain 0.17 % high at every code: with 0.05 % steps the
    # search gives up one step of full scale (0.05 of 0.1) to bring the tone to 0.12 of 0.2
    set fullscale [transfer 0.5 0.0005]
    set tone_q [lmap value $fullscale {expr {$value * 1.0017}}]
    lassign [trim::search $fullscale $fullscale $fullscale $tone_q] code_i code_q
    list [format %.3f [trim::difference_pct [lindex $fullscale $code_i] [lindex $fullscale $code_q]]] \
        [format %.3f [trim::difference_pct [lindex $fullscale $code_i] [lindex $tone_q $code_q]]]
} -result {0.050 0.120}

test trim-search-7 {the same pull with I's tone high} -body {
    set fullscale [transfer 0.5 0.0005]
    set tone_i [lmap value $fullscale {expr {$value * 1.0017}}]
    lassign [trim::search $fullscale $fullscale $tone_i $fullscale] code_i code_q
    list [expr {$code_i < $code_q}] [format %.3f [trim::difference_pct [lindex $tone_i $code_i] [lindex $fullscale $code_q]]]
} -result {1 0.120}

test trim-tone-1 {equal units weigh as a half circle} -body {
    # 127 equal units: the sum of sqrt(1 - x^2) over the units is close to 127 pi / 4
    format %.1f [expr {[trim::tone_current [lrepeat 127 1.0]] / (127 * acos(-1) / 4)}]
} -result 1.0

test trim-tone-2 {a middle unit counts more than an end unit} -body {
    set middle [lreplace [lrepeat 127 1.0] 63 63 2.0]
    set end [lreplace [lrepeat 127 1.0] 0 0 2.0]
    expr {[trim::tone_current $middle] - [trim::tone_current $end] > 0.8}
} -result 1

test trim-conditions-1 {cold corner held at its own end and at 85 C} -body {
    trim::conditions -40 1.62
} -result {search 27 1.8 corner -40 1.62 other 85 1.62}

test trim-conditions-2 {hot corner held at its own end and at -40 C} -body {
    trim::conditions 85 1.98
} -result {search 27 1.8 corner 85 1.98 other -40 1.98}

test trim-conditions-3 {a garbled temperature fails} -body {
    trim::conditions cold 1.62
} -returnCodes error -match glob -result {*is not a number}

test trim-sweep-1 {full scale is the current times both loads} -body {
    set scales [lrepeat 64 1.0]
    sweep_file [file join $folder known.txt] 64 $scales $scales
    set record [trim::sweep [file join $folder known.txt]]
    # 1.27 mA times 402 ohm
    list [format %.6f [lindex [dict get $record i fullscale] 0]] \
        [format %.3f [lindex [dict get $record q load_n] 5]] \
        [llength [lindex [dict get $record i units] 63]]
} -result {0.510540 202.000 127}

test trim-sweep-2 {each channel keeps its own codes} -body {
    set rising [lmap code [lsearch -all [lrepeat 64 x] x] {expr {1.0 + 0.001 * $code}}]
    sweep_file [file join $folder apart.txt] 64 $rising [lrepeat 64 1.0]
    set record [trim::sweep [file join $folder apart.txt]]
    list [format %.6f [lindex [dict get $record i fullscale] 10]] \
        [format %.6f [lindex [dict get $record q fullscale] 10]]
} -result {0.515645 0.510540}

test trim-sweep-held {a held code is one point at that code} -body {
    sweep_file [file join $folder held.txt] 1 {1.0} {1.01} 35
    set record [trim::sweep [file join $folder held.txt] 35 1]
    list [format %.6f [lindex [dict get $record i fullscale] 0]] [format %.6f [lindex [dict get $record q fullscale] 0]]
} -result {0.510540 0.515645}

test trim-sweep-held-wrong {a held point at another code fails} -body {
    sweep_file [file join $folder held.txt] 1 {1.0} {1.01} 35
    trim::sweep [file join $folder held.txt] 36 1
} -returnCodes error -match glob -result {*out of order at 35*}

test trim-sweep-3 {a short sweep fails} -body {
    sweep_file [file join $folder short.txt] 40 [lrepeat 40 1.0] [lrepeat 40 1.0]
    trim::sweep [file join $folder short.txt]
} -returnCodes error -match glob -result {*holds 40 codes, expected 64}

test trim-sweep-4 {a load without current fails} -body {
    sweep_file [file join $folder dead.txt] 64 [lrepeat 64 0.0] [lrepeat 64 1.0]
    trim::sweep [file join $folder dead.txt]
} -returnCodes error -match glob -result {*channel i carries no current*}

test trim-sweep-5 {a garbled table fails} -body {
    set channel [open [file join $folder garbled.txt] w]
    puts $channel "v-sweep i(vreturnp_i)\n0 1e-3\n1 oops"
    close $channel
    trim::sweep [file join $folder garbled.txt]
} -returnCodes error -match glob -result {wave:*}

test trim-sweep-6 {a missing table fails} -body {
    trim::sweep [file join $folder absent.txt]
} -returnCodes error -match glob -result {wave: cannot read*}

test trim-mismatch-1 {a mismatch run} -body {
    set path [file join $folder header_on.spice]
    set channel [open $path w]
    puts $channel "* run at ss\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0"
    close $channel
    trim::mismatch $path
} -result 1

test trim-mismatch-2 {a nominal run} -body {
    set path [file join $folder header_off.spice]
    set channel [open $path w]
    puts $channel "* run at tt\n.param MC_MM_SWITCH=0"
    close $channel
    trim::mismatch $path
} -result 0

test trim-mismatch-3 {a header without the switch fails} -body {
    set path [file join $folder header_none.spice]
    set channel [open $path w]
    puts $channel "* run at tt\n.temp 27"
    close $channel
    trim::mismatch $path
} -returnCodes error -match glob -result {*does not set MC_MM_SWITCH}

test trim-parameters-1 {the parameter file holds six values and 127 units} -body {
    set scales [lrepeat 64 1.0]
    sweep_file [file join $folder known.txt] 64 $scales $scales
    set record [trim::sweep [file join $folder known.txt]]
    set path [file join $folder channel.par]
    trim::write_parameters $path [dict get $record i] 32
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [llength $lines] [lindex $lines 2] [lindex $lines end]
} -result {133 {load_p 2.000000000e+02} {unit 126 1.000000000e-05}}

removeDirectory trim_cases
cleanupTests
