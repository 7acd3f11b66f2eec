set output build/layout/savtx_unit_sw.gds
set width 21.6
set height 9.6

# CELL PLAN
# Gate columns 1 to 8 hold the clock inverter, decode and latch over the VDDL well, 9 to 12 the
# two drivers, and the GN driver is the GP driver moved by two columns.
set pitch 1.5
set well_gap 2.5
set columns {}
for {set k 0} {$k < 12} {incr k} {
    lappend columns [expr {1.35 + $k * $pitch + ($k >= 8 ? $well_gap - $pitch : 0)}]
}
proc column {k} {
    lindex $::columns [expr {$k - 1}]
}
set driver_shift [expr {[column 11] - [column 9]}]

set pmos_y 1.35
set nmos_y 4.3
set switch_x [expr {[column 9] + $pitch / 2}]
set switch_y 7.5
set s_bar 9.0

# Rails by their lower and upper edges, tracks by their centre lines
set vddl_rail {0 0.5}
set vswh_rail {0.7 1.0}
set vssd_rail {5.25 5.75}
set n3_track 4.85
array set track {QB 1.97 CLKB 2.47 Q 2.47 CLKL 2.89 RA 3.31 RB 3.73}
set cb_x 2.0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell x y} {
    set y [expr {$y - $::centre($cell)}]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# Metal 1 wire of 0.26 um, wide enough to land a via 1
proc vline {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc hline {layer x1 x2 y {wire 0.26}} {
    rect $layer $x1 [expr {$y - $wire / 2}] $x2 [expr {$y + $wire / 2}]
}

# The metal 2 pad lets a via 1 land on a narrow track
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

proc mcon {x y} {
    rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Gate pin: local interconnect from the gate line, up through metal 1 to a track
proc gate_pin {x offset y} {
    rect locali [expr {min($x, $x + $offset) - 0.085}] [expr {$y - 0.085}] \
        [expr {max($x, $x + $offset) + 0.085}] [expr {$y + 0.085}]
    mcon [expr {$x + $offset}] $y
    via1 [expr {$x + $offset}] $y
}

# Tap with one contact, under a metal 1 wire
proc tap {diffusion contact x y} {
    rect $diffusion [expr {$x - 0.21}] [expr {$y - 0.15}] [expr {$x + 0.21}] [expr {$y + 0.15}]
    rect $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    mcon $x $y
}

# Tap row under a rail, a contact every 0.5 um
proc tap_row {diffusion contact x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    for {set x [expr {$x1 + 0.25}]} {$x < $x2 - 0.2} {set x [expr {$x + 0.5}]} {
        rect $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# DEVICES FROM THE KIT'S GENERATOR
# Gate contacts face the channel between the rows, on local interconnect only, so that metal 1
# can pass over them.
proc device {name type parameters} {
    cellname create $name
    load $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__${type}_draw \
        [dict merge [sky130::sky130_fd_pr__${type}_defaults] {guard 0 viagate 0} $parameters]
}
device savtx_unit_sw_pmos pfet_01v8 {topc 1 botc 0}
device savtx_unit_sw_nmos nfet_01v8 {topc 0 botc 1}
device savtx_unit_sw_pmos_wide pfet_01v8 {w 0.84 topc 1 botc 0}
device savtx_unit_sw_nmos_wide nfet_01v8 {w 0.84 topc 0 botc 1}
device savtx_unit_sw_switch pfet_01v8_lvt {w 2 l 0.35 topc 0 botc 1 viagate 100}

# The generator centres a device on its origin with the one gate contact included, so the
# diffusion sits off the origin by these amounts. Rows are placed by their diffusion centres.
array set centre {
    savtx_unit_sw_pmos -0.18 savtx_unit_sw_nmos 0.155
    savtx_unit_sw_pmos_wide -0.18 savtx_unit_sw_nmos_wide 0.155
    savtx_unit_sw_switch 0.18
}

cellname create savtx_unit_sw
load savtx_unit_sw

# Terminal stripes sit 0.22 um either side of a gate
proc left {k} {
    expr {[column $k] - 0.22}
}
proc right {k} {
    expr {[column $k] + 0.22}
}
proc junction {k} {
    expr {[column $k] + $::pitch / 2}
}

# Metal 1 across the gap between neighbouring terminals of one net
proc bridge {k y} {
    set next [column [expr {$k + 1}]]
    rect metal1 [expr {[column $k] + 0.105}] [expr {$y - 0.21}] [expr {$next - 0.105}] [expr {$y + 0.21}]
}

# Via 1 on a terminal stripe, on a tab that grows away from the gate
proc stripe_via {x y side} {
    set outer [expr {$side eq "right" ? $x + 0.2 : $x - 0.2}]
    rect metal1 [expr {min($x, $outer) - 0.115}] [expr {$y - 0.21}] \
        [expr {max($x, $outer) + 0.115}] [expr {$y + 0.21}]
    set middle [expr {$side eq "right" ? $x + 0.04 : $x - 0.04}]
    rect via1 [expr {$middle - 0.13}] [expr {$y - 0.13}] [expr {$middle + 0.13}] [expr {$y + 0.13}]
    return $middle
}

# ROWS
# The wide devices of the QB stacks grow away from the channel, so that every gate contact stays
# in line and the narrow rows' wiring still lands on them.
set wide_pmos {2 3 4 5}
set wide_nmos {2 3 4 6}
set half_extra [expr {(0.84 - 0.42) / 2}]
foreach k {1 2 3 4 5 6 7 8 9 11} {
    if {$k in $wide_pmos} {
        place savtx_unit_sw_pmos_wide [column $k] [expr {$pmos_y - $half_extra}]
    } else {
        place savtx_unit_sw_pmos [column $k] $pmos_y
    }
}
foreach k {1 2 3 4 5 6 7 8 9 10 11 12} {
    if {$k in $wide_nmos} {
        place savtx_unit_sw_nmos_wide [column $k] [expr {$nmos_y + $half_extra}]
    } else {
        place savtx_unit_sw_nmos [column $k] $nmos_y
    }
}
place savtx_unit_sw_switch $switch_x $switch_y
place savtx_unit_sw_switch [expr {$switch_x + $driver_shift}] $switch_y

# WELLS AND TAPS
set well_top [expr {$pmos_y + 0.71}]
rect nwell 0.7 0 [expr {[column 8] + 0.6}] $well_top
rect nwell [expr {[column 9] - 0.6}] [expr {$pmos_y - 0.71}] [expr {[right 12] + 0.43}] $well_top
set s_well_left [expr {$switch_x - 0.85}]
set s_well_right [expr {$width - 0.7}]
rect nwell $s_well_left [expr {$switch_y - 1.5}] $s_well_right [expr {$height - 0.04}]

tap_row nsubdiff nsubdiffcont 0.9 [expr {[column 8] + 0.4}] 0.31
tap_row psubdiff psubdiffcont 0.3 [expr {$width - 0.3}] 5.5
tap_row nsubdiff nsubdiffcont [expr {$s_well_left + 0.2}] [expr {$s_well_right - 0.2}] [expr {$s_bar + 0.25}]
foreach k {10 12} {
    tap nsubdiff nsubdiffcont [right $k] $pmos_y
}

# RAILS AND TRACKS
rect metal1 0 [lindex $vddl_rail 0] $width [lindex $vddl_rail 1]
rect metal2 0 [lindex $vswh_rail 0] $width [lindex $vswh_rail 1]
rect metal1 0 [lindex $vssd_rail 0] $width [lindex $vssd_rail 1]
foreach line {CLKL RA RB} {
    hline metal2 0 $width $track($line)
}
# QB, CLKB and Q are drawn at minimum width, and QB lies below the track pitch, to cut the coupling
# between QB and Q, which swing in opposite directions and slow the latch.
hline metal2 [expr {[right 1] - 0.2}] [expr {[column 6] + 0.55}] $track(CLKB) 0.14
hline metal2 [expr {[column 7] - 0.55}] [expr {[right 12] + 0.4}] $track(Q) 0.14
hline metal2 [expr {[junction 5] - 0.2}] [expr {[right 12] + 0.4}] $track(QB) 0.14
rect metal3 [expr {$cb_x - 0.2}] 0 [expr {$cb_x + 0.2}] $height

# GATES
# Column, gate net, pin offset from the gate, and whether a PMOS shares the gate. Every pin sits
# left of its gate except in column 6, where the QB wire passes on the left. The CB pin takes the
# height of the QB track, which only starts at column 5.
set gates {
    1 CLKL -0.35 1   2 CB -0.35 1   3 RA -0.35 1   4 RB -0.35 1
    5 CLKL -0.35 1   6 CLKB 0.35 1  7 Q -0.35 1    8 QB -0.35 1
    9 Q -0.35 1      10 QB -0.35 0  11 QB -0.35 1  12 Q -0.35 0
}
foreach {k net offset shared} $gates {
    set x [column $k]
    set y [expr {$net eq "CB" ? $track(QB) : $track($net)}]
    set bottom [expr {$shared ? $pmos_y + 0.445 : $y - 0.085}]
    rect locali [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] [expr {$nmos_y - 0.4}]
    gate_pin $x $offset $y
}

# CB from its metal 3 line
set cb_pin [expr {[column 2] - 0.35}]
rect metal2 [expr {$cb_x - 0.19}] [expr {$track(QB) - 0.14}] [expr {$cb_pin + 0.16}] [expr {$track(QB) + 0.14}]
via2 $cb_x $track(QB)

# PMOS ROW
# Sources of the VDDL devices to the rail below, P2, P1, QB and P3 across the gaps.
foreach x [list [left 1] [junction 2] [junction 7]] {
    vline $x [lindex $vddl_rail 0] $pmos_y
}
foreach k {2 3 4 5 6 7} {
    bridge $k $pmos_y
}
set p2_left [stripe_via [left 2] $pmos_y left]
via1 [junction 3] $pmos_y
hline metal2 [expr {$p2_left - 0.2}] [expr {[junction 3] + 0.2}] $pmos_y

# Driver sources to the VSWH rail
set vswh_y [expr {([lindex $vswh_rail 0] + [lindex $vswh_rail 1]) / 2}]
foreach k {9 11} {
    vline [left $k] [expr {$vswh_y - 0.18}] $pmos_y
    via1 [left $k] $vswh_y
}

# NMOS ROW
# Sources to the VSSD rail above
foreach x [list [left 1] [left 2] [right 4] [junction 7] [left 9] [left 11]] {
    vline $x $nmos_y [lindex $vssd_rail 1]
}
foreach k {2 3 5 7 9 11} {
    bridge $k $nmos_y
}

# N1 along the row, N3 above it
via1 [junction 3] $nmos_y
set n1_right [stripe_via [right 6] $nmos_y right]
hline metal2 [expr {[junction 3] - 0.2}] [expr {$n1_right + 0.2}] $nmos_y
foreach k {5 7} {
    vline [left $k] $nmos_y [expr {$n3_track + 0.18}]
    via1 [left $k] $n3_track
}
hline metal2 [expr {[left 5] - 0.2}] [expr {[left 7] + 0.2}] $n3_track

# CHANNEL
# Outputs that join the two rows, and VSWH from the pull-up followers down to its rail
foreach {x net} [list [right 1] CLKB [junction 5] QB [right 8] Q] {
    vline $x $pmos_y $nmos_y
    via1 $x $track($net)
}
foreach k {9 11} {
    vline [right $k] $pmos_y $nmos_y
}
foreach k {10 12} {
    vline [right $k] [expr {$vswh_y - 0.18}] $nmos_y
    via1 [right $k] $vswh_y
}

# SWITCH PAIR
# Both switches are one cell placed twice without mirror, and each gate line is a copy of the
# other moved by the driver shift.
set gate_y [expr {$switch_y - 1.32}]
foreach shift [list 0 $driver_shift] {
    set x [expr {$switch_x + $shift}]
    via1 $x $nmos_y
    rect metal2 [expr {$x - 0.13}] [expr {$nmos_y - 0.18}] [expr {$x + 0.13}] [expr {$gate_y + 0.18}]
    via1 $x $gate_y

    # Source up to the S bar, drain up through vias 1 and 2 to metal 3
    set source [expr {$x - 0.32}]
    set drain [expr {$x + 0.32}]
    rect metal1 [expr {$source - 0.115}] $switch_y [expr {$source + 0.115}] $s_bar
    rect metal1 [expr {$drain - 0.16}] 8.3 [expr {$drain + 0.16}] 8.76
    rect via1 [expr {$drain - 0.13}] 8.47 [expr {$drain + 0.13}] 8.73
    rect metal2 [expr {$drain - 0.19}] 8.42 [expr {$drain + 0.19}] 9.2
    rect via2 [expr {$drain - 0.14}] 8.86 [expr {$drain + 0.14}] 9.14
    rect metal3 [expr {$drain - 0.19}] 8.81 [expr {$drain + 0.19}] $height
}
rect metal1 $s_well_left $s_bar $s_well_right $height

# PORTS
# Schematic order: VDDL VSSD VSWH CLKL RA RB CB S OUTP OUTN.
proc port_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}
port_label VDDL metal1 0 [lindex $vddl_rail 0] 0.5 [lindex $vddl_rail 1]
port_label VSSD metal1 0 [lindex $vssd_rail 0] 0.5 [lindex $vssd_rail 1]
port_label VSWH metal2 0 [lindex $vswh_rail 0] 0.5 [lindex $vswh_rail 1]
foreach line {CLKL RA RB} {
    port_label $line metal2 0 [expr {$track($line) - 0.13}] 0.5 [expr {$track($line) + 0.13}]
}
port_label CB metal3 [expr {$cb_x - 0.2}] 0 [expr {$cb_x + 0.2}] 0.5
port_label S metal1 $s_well_left $s_bar [expr {$s_well_left + 0.5}] $height
set outp [expr {$switch_x + 0.32}]
set outn [expr {$switch_x + $driver_shift + 0.32}]
port_label OUTP metal3 [expr {$outp - 0.19}] 9.2 [expr {$outp + 0.19}] $height
port_label OUTN metal3 [expr {$outn - 0.19}] 9.2 [expr {$outn + 0.19}] $height

# OUTPUT
file mkdir [file dirname $output]
select top cell
gds write $output
quit -noprompt
