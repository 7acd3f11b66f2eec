set rows 8
set columns 16
set pitch_x 21.6
set pitch_y 6.6
set output build/layout/savtx_srcarray.gds

# SITE GEOMETRY
# Offsets in um from the centre of the source device, as the kit's generator draws it.
set source_stripes {-8.58 0 8.58}
set drain_stripes {-4.29 4.29}
set cascode_x 10.645
set cascode_mid [expr {$cascode_x - 0.395}]
set cascode_drain [expr {$cascode_x + 0.395}]
set track_x0 -7.6
set track_pitch 1.0
set supply_strap {2.0 5.0}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Via 1 on a metal 1 tab beside a stripe, so that nothing is painted over the kit's contacts
proc tab_via {x y side} {
    if {$side eq "right"} {
        rect metal1 [expr {$x + 0.115}] [expr {$y - 0.18}] [expr {$x + 0.6}] [expr {$y + 0.18}]
        rect via1 [expr {$x + 0.3}] [expr {$y - 0.13}] [expr {$x + 0.56}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.6}] [expr {$y - 0.18}] [expr {$x - 0.115}] [expr {$y + 0.18}]
        rect via1 [expr {$x - 0.56}] [expr {$y - 0.13}] [expr {$x - 0.3}] [expr {$y + 0.13}]
    }
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# DEVICES FROM THE KIT'S GENERATOR
proc device {name parameters} {
    cellname create $name
    load $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__pfet_01v8_lvt_draw \
        [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] $parameters]
}
device savtx_srcarray_source {w 4 l 4 nf 4}
device savtx_srcarray_cascode {w 4 l 0.5 nf 1}

cellname create savtx_srcarray
load savtx_srcarray

# ONE SITE
# Row i and column j count the dummy ring: i = 1..8 and j = 1..16 carry unit 16 (i - 1) + j - 1.
proc site {i j} {
    global rows columns pitch_x pitch_y source_stripes drain_stripes cascode_x cascode_mid
    global cascode_drain track_x0 track_pitch supply_strap
    set x [expr {$j * $pitch_x}]
    set y [expr {$i * $pitch_y}]
    set active_row [expr {$i >= 1 && $i <= $rows}]
    set dummy [expr {!$active_row || $j < 1 || $j > $columns}]

    place savtx_srcarray_source $x $y
    place savtx_srcarray_cascode [expr {$x + $cascode_x}] $y

    # Body ties: outer source stripes to the guard ring, and ring to ring
    rect locali [expr {$x - 9.065}] [expr {$y - 1}] [expr {$x - 8.665}] [expr {$y + 1}]
    rect locali [expr {$x + 8.665}] [expr {$y - 1}] [expr {$x + 9.065}] [expr {$y + 1}]
    rect locali [expr {$x + 9.235}] [expr {$y - 1}] [expr {$x + $cascode_x - 1.05}] [expr {$y + 1}]

    # Source gate fingers joined along the top
    foreach gap {-4.455 -0.165 4.125} {
        rect metal1 [expr {$x + $gap}] [expr {$y + 2.205}] [expr {$x + $gap + 0.33}] [expr {$y + 2.435}]
    }

    # Sources to the supply strap
    foreach stripe $source_stripes {
        tab_via [expr {$x + $stripe}] [expr {$y - 1}] right
    }

    # Source drains to the cascode
    foreach stripe $drain_stripes {
        tab_via [expr {$x + $stripe}] $y right
    }
    tab_via [expr {$x + $cascode_mid}] $y left
    rect metal2 [expr {$x - 4.1}] [expr {$y - 0.2}] [expr {$x + $cascode_x - 0.585}] [expr {$y + 0.2}]

    # Cascode drain stub under every track of the column
    tab_via [expr {$x + $cascode_drain}] [expr {$y + 1}] right
    rect metal2 [expr {$x + $track_x0 - 0.2}] [expr {$y + 0.8}] [expr {$x + $cascode_x + 1.06}] [expr {$y + 1.2}]

    # Gates to the row lines, except in the dummy columns of the unit rows
    if {!$active_row || !$dummy} {
        rect metal1 [expr {$x - 0.22}] [expr {$y + 2.15}] [expr {$x + 0.22}] [expr {$y + 2.49}]
        rect via1 [expr {$x - 0.13}] [expr {$y + 2.19}] [expr {$x + 0.13}] [expr {$y + 2.45}]
        set pad [expr {$x + $cascode_x}]
        rect metal1 [expr {$pad - 0.19}] [expr {$y - 2.87}] [expr {$pad + 0.19}] [expr {$y - 2.435}]
        rect via1 [expr {$pad - 0.13}] [expr {$y - 2.78}] [expr {$pad + 0.13}] [expr {$y - 2.52}]
    }

    # Drain stub to its own track in the unit rows
    if {$active_row} {
        set track [expr {$x + $track_x0 + ($i - 1) * $track_pitch}]
        rect via2 [expr {$track - 0.14}] [expr {$y + 0.86}] [expr {$track + 0.14}] [expr {$y + 1.14}]
    }

    # Supply strap to the column's supply line
    lassign $supply_strap left right
    rect via2 [expr {$x + $left + 0.1}] [expr {$y - 1.2}] [expr {$x + $right - 0.1}] [expr {$y - 0.8}]

    # DUMMY TIES
    # Every terminal of a dummy goes to VDDA, so that LVS drops it. A gate tie must cover the full
    # height of the gate pad: a shorter one leaves a diagonal neck under the 0.14 um metal 1 width.
    if {$dummy} {
        rect metal1 [expr {$x - 8.695}] [expr {$y + 1.96}] [expr {$x - 8.36}] [expr {$y + 2.435}]
        foreach stripe $drain_stripes {
            tab_via [expr {$x + $stripe}] [expr {$y - 1}] right
        }
        tab_via [expr {$x + $cascode_drain}] [expr {$y - 1}] right
        set stripe [expr {$x + $cascode_mid}]
        rect metal1 [expr {$stripe - 0.115}] [expr {$y - 2.435}] [expr {$x + $cascode_x - 0.17}] [expr {$y - 1.96}]
    }
}

# SITES
for {set i 0} {$i <= $rows + 1} {incr i} {
    for {set j 0} {$j <= $columns + 1} {incr j} {
        site $i $j
    }
}

# ARRAY EDGES
set left -10.4
set right [expr {($columns + 1) * $pitch_x + 12.9}]
set bottom -4.1
set top [expr {($rows + 1) * $pitch_y + 3.6}]
rect nwell -9.415 -3.095 [expr {($columns + 1) * $pitch_x + 11.875}] [expr {($rows + 1) * $pitch_y + 3.095}]

# ROW LINES AND SUPPLY STRAPS
# The ring rows carry the same three lines, tied to VDDA through their dummies.
for {set i 0} {$i <= $rows + 1} {incr i} {
    set y [expr {$i * $pitch_y}]
    rect metal2 $left [expr {$y + 2.12}] $right [expr {$y + 2.52}]
    rect metal2 $left [expr {$y - 2.85}] $right [expr {$y - 2.45}]
    rect metal2 $left [expr {$y - 1.3}] $right [expr {$y - 0.7}]
}

# COLUMN TRACKS AND SUPPLY LINES
for {set j 0} {$j <= $columns + 1} {incr j} {
    set x [expr {$j * $pitch_x}]
    for {set r 0} {$r < $rows} {incr r} {
        set track [expr {$x + $track_x0 + $r * $track_pitch}]
        rect metal3 [expr {$track - 0.2}] $bottom [expr {$track + 0.2}] $top
    }
    lassign $supply_strap strap_left strap_right
    rect metal3 [expr {$x + $strap_left}] $bottom [expr {$x + $strap_right}] $top
    rect via3 [expr {$x + $strap_left + 0.1}] [expr {$bottom + 0.1}] [expr {$x + $strap_right - 0.1}] [expr {$top - 0.1}]
}

# SUPPLY PLANE
# The array's 1.27 mA is fed through metal 4 over every site. A metal 3 bus along one edge would
# leave the far columns about 4 mV low, which is 2.4% of unit current at tt.
rect metal4 $left $bottom $right $top

# PORTS
# Schematic order: VDDA, VBP0..7, VBC0..7, S0..S126, SDUM.
proc port_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}
port_label VDDA metal4 $left [expr {$top - 3}] [expr {$left + 3}] $top
foreach line {VBP VBC} offset {2.12 -2.85} {
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {($r + 1) * $pitch_y + $offset}]
        port_label $line$r metal2 $left $y [expr {$left + 1}] [expr {$y + 0.4}]
    }
}
for {set k 0} {$k < $rows * $columns} {incr k} {
    set r [expr {$k / $columns}]
    set c [expr {$k % $columns}]
    set track [expr {($c + 1) * $pitch_x + $track_x0 + $r * $track_pitch}]
    set name [expr {$k == $rows * $columns - 1 ? "SDUM" : "S$k"}]
    port_label $name metal3 [expr {$track - 0.2}] $bottom [expr {$track + 0.2}] [expr {$bottom + 1}]
}

# OUTPUT
file mkdir [file dirname $output]
select top cell
gds write $output
quit -noprompt
