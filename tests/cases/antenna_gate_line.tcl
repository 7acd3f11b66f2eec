# One nfet, W 0.42 um and L 0.15 um, whose gate goes to a metal 1 line of ANTENNA_LINE_UM um
set length $::env(ANTENNA_LINE_UM)
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
cellname rename (UNNAMED) antenna_gate_line
rect ndiffusion 0 0 1 0.42
rect ndiffc 0.05 0.1 0.22 0.27
rect ndiffc 0.78 0.1 0.95 0.27
rect poly 0.425 -0.3 0.575 1.2
rect poly 0.3 1.2 0.7 1.6
rect polycont 0.415 1.315 0.585 1.485
rect locali 0.33 1.23 0.67 1.57
rect viali 0.415 1.315 0.585 1.485
rect metal1 0.3 1.2 [expr {0.7 + $length}] 1.6
select top cell
gds write $::env(ANTENNA_GDS)
quit -noprompt
