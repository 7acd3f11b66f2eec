# Types out savtx_unit_sw.sch. Usage: tclsh gen_unit_sw.tcl savtx_unit_sw.sch
set devices {
    {MCP  pfet_01v8     100 -520 CLKB CLKL VDDL VDDL 0.42 0.15 "Minimum size, since it drives only the two CLKB gates of this cell."}
    {MCN  nfet_01v8     100 -280 CLKB CLKL VSSD VSSD 0.42 0.15 "Minimum size, as MCP."}
    {MP3  pfet_01v8     400 -760 P2 RA VDDL VDDL 0.42 0.15 "Minimum size, since the 25 ns transparent half period leaves ample time for the AOI21."}
    {MP4  pfet_01v8     640 -760 P2 CB VDDL VDDL 0.42 0.15 "Minimum size, as MP3."}
    {MP2  pfet_01v8     520 -640 P1 RB P2 VDDL 0.42 0.15 "Minimum size, as MP3."}
    {MP1  pfet_01v8     520 -520 QB CLKL P1 VDDL 0.42 0.15 "Minimum size. The clocked device sits next to QB, so inputs that change after closing share no charge with QB."}
    {MN1  nfet_01v8     520 -280 QB CLKB N1 VSSD 0.42 0.15 "Minimum size, next to QB as MP1."}
    {MN2  nfet_01v8     400 -160 N1 RB VSSD VSSD 0.42 0.15 "Minimum size, as MP3."}
    {MN3  nfet_01v8     640 -160 N1 RA N2 VSSD 0.42 0.15 "Minimum size, as MP3."}
    {MN4  nfet_01v8     640 -40 N2 CB VSSD VSSD 0.42 0.15 "Minimum size, as MP3."}
    {MP5  pfet_01v8     900 -520 Q QB VDDL VDDL 0.42 0.15 "Minimum size, since Q drives only the GP driver and the feedback."}
    {MN5  nfet_01v8     900 -280 Q QB VSSD VSSD 0.42 0.15 "Minimum size, as MP5."}
    {MP6  pfet_01v8    1160 -640 P3 Q VDDL VDDL 0.42 0.15 "Minimum size, since the clocked feedback only holds QB while CLKL is high."}
    {MP7  pfet_01v8    1160 -520 QB CLKB P3 VDDL 0.42 0.15 "Minimum size, as MP6."}
    {MN7  nfet_01v8    1160 -280 QB CLKL N3 VSSD 0.42 0.15 "Minimum size, as MP6."}
    {MN6  nfet_01v8    1160 -160 N3 Q VSSD VSSD 0.42 0.15 "Minimum size, as MP6."}
    {MPDP pfet_01v8    1480 -640 GP Q VSWH VSWH 0.42 0.15 "Standard Vt keeper that only completes the off level at VSWH. At low VSWH it is too weak to run ahead of MNUP."}
    {MNUP nfet_01v8    1480 -460 VSWH QB GP VSSD 0.42 0.15 "Source follower from VSWH. QB starts it together with the fall of GN, so the two gate edges begin at once. It loses drive as GP rises, which keeps the rise slower than the fall."}
    {MNDP nfet_01v8    1480 -280 GP Q VSSD VSSD 0.42 0.15 "Full VDDL gate drive makes the falling (turn-on) edge the fast one."}
    {MPDN pfet_01v8    1840 -640 GN QB VSWH VSWH 0.42 0.15 "Keeper, as MPDP."}
    {MNUN nfet_01v8    1840 -460 VSWH Q GN VSSD 0.42 0.15 "Follower started by Q together with the fall of GP, as MNUP."}
    {MNDN nfet_01v8    1840 -280 GN QB VSSD VSSD 0.42 0.15 "Fast falling edge, as MNDP."}
    {MSP  pfet_01v8_lvt 2200 -460 OUTP GP S S 2 0.35 "Switch size fixed for the array, body at S. On for a cell that is on."}
    {MSN  pfet_01v8_lvt 2200 -280 OUTN GN S S 2 0.35 "On for a cell that is off, as MSP."}
}
set ports {
    {VDDL iopin} {VSSD iopin} {VSWH iopin} {CLKL ipin} {RA ipin} {RB ipin} {CB ipin}
    {S iopin} {OUTP iopin} {OUTN iopin}
}

proc wrap {text width} {
    set lines {}
    set line {}
    foreach word $text {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $line
    return $lines
}

set out [open [lindex $argv 0] w]
puts $out "v {xschem version=3.4.5 file_version=1.2\n}"
puts $out "G {}\nK {}\nV {}\nS {}\nE {}"
puts $out "T {Typed out by xschem/gen_unit_sw.tcl} -200 -1000 0 0 0.3 0.3 {}"

set count 0
proc label {x y net rot flip} {
    global out count
    incr count
    puts $out "C {devices/lab_pin.sym} $x $y $rot $flip {name=l$count sig_type=std_logic lab=$net}"
}
proc wire {x1 y1 x2 y2 net} {
    global out
    puts $out "N $x1 $y1 $x2 $y2 {lab=$net}"
}

# ports, in subcircuit order
set y -900
foreach port $ports {
    lassign $port name kind
    puts $out "C {devices/$kind.sym} -200 $y 0 0 {name=p_$name lab=$name}"
    incr y 40
}

foreach device $devices {
    lassign $device name model x y drain gate source body width length reason
    set x [expr {int(round($x * 0.16)) * 10}]
    set y [expr {int(round($y * 0.15)) * 10}]
    set type [string index $model 0]
    puts $out "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name"
    puts $out "L=$length\nW=$width\nnf=1\nmult=1"
    puts $out {ad="'int((nf+1)/2) * W/nf * 0.29'"}
    puts $out {pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"}
    puts $out {as="'int((nf+2)/2) * W/nf * 0.29'"}
    puts $out {ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
    puts $out {nrd="'0.29 / W'" nrs="'0.29 / W'"}
    puts $out "sa=0 sb=0 sd=0\nmodel=$model\nspiceprefix=X\n}"
    if {$type eq "n"} {
        set top $drain; set bottom $source
    } else {
        set top $source; set bottom $drain
    }
    # gate, top, bottom and body each on a short wire with a label
    wire [expr {$x-20}] $y [expr {$x-40}] $y $gate
    label [expr {$x-40}] $y $gate 0 0
    wire [expr {$x+20}] [expr {$y-30}] [expr {$x+20}] [expr {$y-50}] $top
    label [expr {$x+20}] [expr {$y-50}] $top 3 0
    wire [expr {$x+20}] [expr {$y+30}] [expr {$x+20}] [expr {$y+50}] $bottom
    label [expr {$x+20}] [expr {$y+50}] $bottom 1 0
    wire [expr {$x+20}] $y [expr {$x+40}] $y $body
    label [expr {$x+40}] $y $body 2 0
    puts $out "T {$name W=$width L=$length\n[join [wrap $reason 30] \n]} [expr {$x+60}] [expr {$y-40}] 0 0 0.2 0.2 {}"
}
close $out
