v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen_unit_sw.tcl} -200 -1000 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -900 0 0 {name=p_VDDL lab=VDDL}
C {devices/iopin.sym} -200 -860 0 0 {name=p_VSSD lab=VSSD}
C {devices/iopin.sym} -200 -820 0 0 {name=p_VSWH lab=VSWH}
C {devices/ipin.sym} -200 -780 0 0 {name=p_CLKL lab=CLKL}
C {devices/ipin.sym} -200 -740 0 0 {name=p_RA lab=RA}
C {devices/ipin.sym} -200 -700 0 0 {name=p_RB lab=RB}
C {devices/ipin.sym} -200 -660 0 0 {name=p_CB lab=CB}
C {devices/iopin.sym} -200 -620 0 0 {name=p_S lab=S}
C {devices/iopin.sym} -200 -580 0 0 {name=p_OUTP lab=OUTP}
C {devices/iopin.sym} -200 -540 0 0 {name=p_OUTN lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} 160 -780 0 0 {name=MCP
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 140 -780 120 -780 {lab=CLKL}
C {devices/lab_pin.sym} 120 -780 0 0 {name=l1 sig_type=std_logic lab=CLKL}
N 180 -810 180 -830 {lab=VDDL}
C {devices/lab_pin.sym} 180 -830 3 0 {name=l2 sig_type=std_logic lab=VDDL}
N 180 -750 180 -730 {lab=CLKB}
C {devices/lab_pin.sym} 180 -730 1 0 {name=l3 sig_type=std_logic lab=CLKB}
N 180 -780 200 -780 {lab=VDDL}
C {devices/lab_pin.sym} 200 -780 2 0 {name=l4 sig_type=std_logic lab=VDDL}
T {MCP W=0.42 L=0.15
Minimum size, since it drives
only the two CLKB gates of
this cell.} 220 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 -420 0 0 {name=MCN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 140 -420 120 -420 {lab=CLKL}
C {devices/lab_pin.sym} 120 -420 0 0 {name=l5 sig_type=std_logic lab=CLKL}
N 180 -450 180 -470 {lab=CLKB}
C {devices/lab_pin.sym} 180 -470 3 0 {name=l6 sig_type=std_logic lab=CLKB}
N 180 -390 180 -370 {lab=VSSD}
C {devices/lab_pin.sym} 180 -370 1 0 {name=l7 sig_type=std_logic lab=VSSD}
N 180 -420 200 -420 {lab=VSSD}
C {devices/lab_pin.sym} 200 -420 2 0 {name=l8 sig_type=std_logic lab=VSSD}
T {MCN W=0.42 L=0.15
Minimum size, as MCP.} 220 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -1140 0 0 {name=MP3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 620 -1140 600 -1140 {lab=RA}
C {devices/lab_pin.sym} 600 -1140 0 0 {name=l9 sig_type=std_logic lab=RA}
N 660 -1170 660 -1190 {lab=VDDL}
C {devices/lab_pin.sym} 660 -1190 3 0 {name=l10 sig_type=std_logic lab=VDDL}
N 660 -1110 660 -1090 {lab=P2}
C {devices/lab_pin.sym} 660 -1090 1 0 {name=l11 sig_type=std_logic lab=P2}
N 660 -1140 680 -1140 {lab=VDDL}
C {devices/lab_pin.sym} 680 -1140 2 0 {name=l12 sig_type=std_logic lab=VDDL}
T {MP3 W=0.42 L=0.15
Minimum size, since the 25 ns
transparent half period leaves
ample time for the AOI21.} 700 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -1140 0 0 {name=MP4
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1000 -1140 980 -1140 {lab=CB}
C {devices/lab_pin.sym} 980 -1140 0 0 {name=l13 sig_type=std_logic lab=CB}
N 1040 -1170 1040 -1190 {lab=VDDL}
C {devices/lab_pin.sym} 1040 -1190 3 0 {name=l14 sig_type=std_logic lab=VDDL}
N 1040 -1110 1040 -1090 {lab=P2}
C {devices/lab_pin.sym} 1040 -1090 1 0 {name=l15 sig_type=std_logic lab=P2}
N 1040 -1140 1060 -1140 {lab=VDDL}
C {devices/lab_pin.sym} 1060 -1140 2 0 {name=l16 sig_type=std_logic lab=VDDL}
T {MP4 W=0.42 L=0.15
Minimum size, as MP3.} 1080 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 830 -960 0 0 {name=MP2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 810 -960 790 -960 {lab=RB}
C {devices/lab_pin.sym} 790 -960 0 0 {name=l17 sig_type=std_logic lab=RB}
N 850 -990 850 -1010 {lab=P2}
C {devices/lab_pin.sym} 850 -1010 3 0 {name=l18 sig_type=std_logic lab=P2}
N 850 -930 850 -910 {lab=P1}
C {devices/lab_pin.sym} 850 -910 1 0 {name=l19 sig_type=std_logic lab=P1}
N 850 -960 870 -960 {lab=VDDL}
C {devices/lab_pin.sym} 870 -960 2 0 {name=l20 sig_type=std_logic lab=VDDL}
T {MP2 W=0.42 L=0.15
Minimum size, as MP3.} 890 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 830 -780 0 0 {name=MP1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 810 -780 790 -780 {lab=CLKL}
C {devices/lab_pin.sym} 790 -780 0 0 {name=l21 sig_type=std_logic lab=CLKL}
N 850 -810 850 -830 {lab=P1}
C {devices/lab_pin.sym} 850 -830 3 0 {name=l22 sig_type=std_logic lab=P1}
N 850 -750 850 -730 {lab=QB}
C {devices/lab_pin.sym} 850 -730 1 0 {name=l23 sig_type=std_logic lab=QB}
N 850 -780 870 -780 {lab=VDDL}
C {devices/lab_pin.sym} 870 -780 2 0 {name=l24 sig_type=std_logic lab=VDDL}
T {MP1 W=0.42 L=0.15
Minimum size. The clocked
device sits next to QB, so
inputs that change after
closing share no charge with
QB.} 890 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 830 -420 0 0 {name=MN1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 810 -420 790 -420 {lab=CLKB}
C {devices/lab_pin.sym} 790 -420 0 0 {name=l25 sig_type=std_logic lab=CLKB}
N 850 -450 850 -470 {lab=QB}
C {devices/lab_pin.sym} 850 -470 3 0 {name=l26 sig_type=std_logic lab=QB}
N 850 -390 850 -370 {lab=N1}
C {devices/lab_pin.sym} 850 -370 1 0 {name=l27 sig_type=std_logic lab=N1}
N 850 -420 870 -420 {lab=VSSD}
C {devices/lab_pin.sym} 870 -420 2 0 {name=l28 sig_type=std_logic lab=VSSD}
T {MN1 W=0.42 L=0.15
Minimum size, next to QB as
MP1.} 890 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -240 0 0 {name=MN2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 620 -240 600 -240 {lab=RB}
C {devices/lab_pin.sym} 600 -240 0 0 {name=l29 sig_type=std_logic lab=RB}
N 660 -270 660 -290 {lab=N1}
C {devices/lab_pin.sym} 660 -290 3 0 {name=l30 sig_type=std_logic lab=N1}
N 660 -210 660 -190 {lab=VSSD}
C {devices/lab_pin.sym} 660 -190 1 0 {name=l31 sig_type=std_logic lab=VSSD}
N 660 -240 680 -240 {lab=VSSD}
C {devices/lab_pin.sym} 680 -240 2 0 {name=l32 sig_type=std_logic lab=VSSD}
T {MN2 W=0.42 L=0.15
Minimum size, as MP3.} 700 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -240 0 0 {name=MN3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1000 -240 980 -240 {lab=RA}
C {devices/lab_pin.sym} 980 -240 0 0 {name=l33 sig_type=std_logic lab=RA}
N 1040 -270 1040 -290 {lab=N1}
C {devices/lab_pin.sym} 1040 -290 3 0 {name=l34 sig_type=std_logic lab=N1}
N 1040 -210 1040 -190 {lab=N2}
C {devices/lab_pin.sym} 1040 -190 1 0 {name=l35 sig_type=std_logic lab=N2}
N 1040 -240 1060 -240 {lab=VSSD}
C {devices/lab_pin.sym} 1060 -240 2 0 {name=l36 sig_type=std_logic lab=VSSD}
T {MN3 W=0.42 L=0.15
Minimum size, as MP3.} 1080 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -60 0 0 {name=MN4
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1000 -60 980 -60 {lab=CB}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l37 sig_type=std_logic lab=CB}
N 1040 -90 1040 -110 {lab=N2}
C {devices/lab_pin.sym} 1040 -110 3 0 {name=l38 sig_type=std_logic lab=N2}
N 1040 -30 1040 -10 {lab=VSSD}
C {devices/lab_pin.sym} 1040 -10 1 0 {name=l39 sig_type=std_logic lab=VSSD}
N 1040 -60 1060 -60 {lab=VSSD}
C {devices/lab_pin.sym} 1060 -60 2 0 {name=l40 sig_type=std_logic lab=VSSD}
T {MN4 W=0.42 L=0.15
Minimum size, as MP3.} 1080 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -780 0 0 {name=MP5
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1420 -780 1400 -780 {lab=QB}
C {devices/lab_pin.sym} 1400 -780 0 0 {name=l41 sig_type=std_logic lab=QB}
N 1460 -810 1460 -830 {lab=VDDL}
C {devices/lab_pin.sym} 1460 -830 3 0 {name=l42 sig_type=std_logic lab=VDDL}
N 1460 -750 1460 -730 {lab=Q}
C {devices/lab_pin.sym} 1460 -730 1 0 {name=l43 sig_type=std_logic lab=Q}
N 1460 -780 1480 -780 {lab=VDDL}
C {devices/lab_pin.sym} 1480 -780 2 0 {name=l44 sig_type=std_logic lab=VDDL}
T {MP5 W=0.42 L=0.15
Minimum size, since Q drives
only the GP driver and the
feedback.} 1500 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -420 0 0 {name=MN5
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1420 -420 1400 -420 {lab=QB}
C {devices/lab_pin.sym} 1400 -420 0 0 {name=l45 sig_type=std_logic lab=QB}
N 1460 -450 1460 -470 {lab=Q}
C {devices/lab_pin.sym} 1460 -470 3 0 {name=l46 sig_type=std_logic lab=Q}
N 1460 -390 1460 -370 {lab=VSSD}
C {devices/lab_pin.sym} 1460 -370 1 0 {name=l47 sig_type=std_logic lab=VSSD}
N 1460 -420 1480 -420 {lab=VSSD}
C {devices/lab_pin.sym} 1480 -420 2 0 {name=l48 sig_type=std_logic lab=VSSD}
T {MN5 W=0.42 L=0.15
Minimum size, as MP5.} 1500 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -960 0 0 {name=MP6
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1840 -960 1820 -960 {lab=Q}
C {devices/lab_pin.sym} 1820 -960 0 0 {name=l49 sig_type=std_logic lab=Q}
N 1880 -990 1880 -1010 {lab=VDDL}
C {devices/lab_pin.sym} 1880 -1010 3 0 {name=l50 sig_type=std_logic lab=VDDL}
N 1880 -930 1880 -910 {lab=P3}
C {devices/lab_pin.sym} 1880 -910 1 0 {name=l51 sig_type=std_logic lab=P3}
N 1880 -960 1900 -960 {lab=VDDL}
C {devices/lab_pin.sym} 1900 -960 2 0 {name=l52 sig_type=std_logic lab=VDDL}
T {MP6 W=0.42 L=0.15
Minimum size, since the
clocked feedback only holds QB
while CLKL is high.} 1920 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -780 0 0 {name=MP7
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1840 -780 1820 -780 {lab=CLKB}
C {devices/lab_pin.sym} 1820 -780 0 0 {name=l53 sig_type=std_logic lab=CLKB}
N 1880 -810 1880 -830 {lab=P3}
C {devices/lab_pin.sym} 1880 -830 3 0 {name=l54 sig_type=std_logic lab=P3}
N 1880 -750 1880 -730 {lab=QB}
C {devices/lab_pin.sym} 1880 -730 1 0 {name=l55 sig_type=std_logic lab=QB}
N 1880 -780 1900 -780 {lab=VDDL}
C {devices/lab_pin.sym} 1900 -780 2 0 {name=l56 sig_type=std_logic lab=VDDL}
T {MP7 W=0.42 L=0.15
Minimum size, as MP6.} 1920 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -420 0 0 {name=MN7
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1840 -420 1820 -420 {lab=CLKL}
C {devices/lab_pin.sym} 1820 -420 0 0 {name=l57 sig_type=std_logic lab=CLKL}
N 1880 -450 1880 -470 {lab=QB}
C {devices/lab_pin.sym} 1880 -470 3 0 {name=l58 sig_type=std_logic lab=QB}
N 1880 -390 1880 -370 {lab=N3}
C {devices/lab_pin.sym} 1880 -370 1 0 {name=l59 sig_type=std_logic lab=N3}
N 1880 -420 1900 -420 {lab=VSSD}
C {devices/lab_pin.sym} 1900 -420 2 0 {name=l60 sig_type=std_logic lab=VSSD}
T {MN7 W=0.42 L=0.15
Minimum size, as MP6.} 1920 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -240 0 0 {name=MN6
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1840 -240 1820 -240 {lab=Q}
C {devices/lab_pin.sym} 1820 -240 0 0 {name=l61 sig_type=std_logic lab=Q}
N 1880 -270 1880 -290 {lab=N3}
C {devices/lab_pin.sym} 1880 -290 3 0 {name=l62 sig_type=std_logic lab=N3}
N 1880 -210 1880 -190 {lab=VSSD}
C {devices/lab_pin.sym} 1880 -190 1 0 {name=l63 sig_type=std_logic lab=VSSD}
N 1880 -240 1900 -240 {lab=VSSD}
C {devices/lab_pin.sym} 1900 -240 2 0 {name=l64 sig_type=std_logic lab=VSSD}
T {MN6 W=0.42 L=0.15
Minimum size, as MP6.} 1920 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2370 -960 0 0 {name=MPDP
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2350 -960 2330 -960 {lab=Q}
C {devices/lab_pin.sym} 2330 -960 0 0 {name=l65 sig_type=std_logic lab=Q}
N 2390 -990 2390 -1010 {lab=VSWH}
C {devices/lab_pin.sym} 2390 -1010 3 0 {name=l66 sig_type=std_logic lab=VSWH}
N 2390 -930 2390 -910 {lab=GP}
C {devices/lab_pin.sym} 2390 -910 1 0 {name=l67 sig_type=std_logic lab=GP}
N 2390 -960 2410 -960 {lab=VSWH}
C {devices/lab_pin.sym} 2410 -960 2 0 {name=l68 sig_type=std_logic lab=VSWH}
T {MPDP W=0.42 L=0.15
Standard Vt keeper that only
completes the off level at
VSWH. At low VSWH it is too
weak to run ahead of MNUP.} 2430 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2370 -690 0 0 {name=MNUP
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2350 -690 2330 -690 {lab=QB}
C {devices/lab_pin.sym} 2330 -690 0 0 {name=l69 sig_type=std_logic lab=QB}
N 2390 -720 2390 -740 {lab=VSWH}
C {devices/lab_pin.sym} 2390 -740 3 0 {name=l70 sig_type=std_logic lab=VSWH}
N 2390 -660 2390 -640 {lab=GP}
C {devices/lab_pin.sym} 2390 -640 1 0 {name=l71 sig_type=std_logic lab=GP}
N 2390 -690 2410 -690 {lab=VSSD}
C {devices/lab_pin.sym} 2410 -690 2 0 {name=l72 sig_type=std_logic lab=VSSD}
T {MNUP W=0.42 L=0.15
Source follower from VSWH. QB
starts it together with the
fall of GN, so the two gate
edges begin at once. It loses
drive as GP rises, which keeps
the rise slower than the fall.} 2430 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2370 -420 0 0 {name=MNDP
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2350 -420 2330 -420 {lab=Q}
C {devices/lab_pin.sym} 2330 -420 0 0 {name=l73 sig_type=std_logic lab=Q}
N 2390 -450 2390 -470 {lab=GP}
C {devices/lab_pin.sym} 2390 -470 3 0 {name=l74 sig_type=std_logic lab=GP}
N 2390 -390 2390 -370 {lab=VSSD}
C {devices/lab_pin.sym} 2390 -370 1 0 {name=l75 sig_type=std_logic lab=VSSD}
N 2390 -420 2410 -420 {lab=VSSD}
C {devices/lab_pin.sym} 2410 -420 2 0 {name=l76 sig_type=std_logic lab=VSSD}
T {MNDP W=0.42 L=0.15
Full VDDL gate drive makes the
falling (turn-on) edge the
fast one.} 2430 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -960 0 0 {name=MPDN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2920 -960 2900 -960 {lab=QB}
C {devices/lab_pin.sym} 2900 -960 0 0 {name=l77 sig_type=std_logic lab=QB}
N 2960 -990 2960 -1010 {lab=VSWH}
C {devices/lab_pin.sym} 2960 -1010 3 0 {name=l78 sig_type=std_logic lab=VSWH}
N 2960 -930 2960 -910 {lab=GN}
C {devices/lab_pin.sym} 2960 -910 1 0 {name=l79 sig_type=std_logic lab=GN}
N 2960 -960 2980 -960 {lab=VSWH}
C {devices/lab_pin.sym} 2980 -960 2 0 {name=l80 sig_type=std_logic lab=VSWH}
T {MPDN W=0.42 L=0.15
Keeper, as MPDP.} 3000 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -690 0 0 {name=MNUN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2920 -690 2900 -690 {lab=Q}
C {devices/lab_pin.sym} 2900 -690 0 0 {name=l81 sig_type=std_logic lab=Q}
N 2960 -720 2960 -740 {lab=VSWH}
C {devices/lab_pin.sym} 2960 -740 3 0 {name=l82 sig_type=std_logic lab=VSWH}
N 2960 -660 2960 -640 {lab=GN}
C {devices/lab_pin.sym} 2960 -640 1 0 {name=l83 sig_type=std_logic lab=GN}
N 2960 -690 2980 -690 {lab=VSSD}
C {devices/lab_pin.sym} 2980 -690 2 0 {name=l84 sig_type=std_logic lab=VSSD}
T {MNUN W=0.42 L=0.15
Follower started by Q together
with the fall of GP, as MNUP.} 3000 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -420 0 0 {name=MNDN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2920 -420 2900 -420 {lab=QB}
C {devices/lab_pin.sym} 2900 -420 0 0 {name=l85 sig_type=std_logic lab=QB}
N 2960 -450 2960 -470 {lab=GN}
C {devices/lab_pin.sym} 2960 -470 3 0 {name=l86 sig_type=std_logic lab=GN}
N 2960 -390 2960 -370 {lab=VSSD}
C {devices/lab_pin.sym} 2960 -370 1 0 {name=l87 sig_type=std_logic lab=VSSD}
N 2960 -420 2980 -420 {lab=VSSD}
C {devices/lab_pin.sym} 2980 -420 2 0 {name=l88 sig_type=std_logic lab=VSSD}
T {MNDN W=0.42 L=0.15
Fast falling edge, as MNDP.} 3000 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3520 -690 0 0 {name=MSP
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 3500 -690 3480 -690 {lab=GP}
C {devices/lab_pin.sym} 3480 -690 0 0 {name=l89 sig_type=std_logic lab=GP}
N 3540 -720 3540 -740 {lab=S}
C {devices/lab_pin.sym} 3540 -740 3 0 {name=l90 sig_type=std_logic lab=S}
N 3540 -660 3540 -640 {lab=OUTP}
C {devices/lab_pin.sym} 3540 -640 1 0 {name=l91 sig_type=std_logic lab=OUTP}
N 3540 -690 3560 -690 {lab=S}
C {devices/lab_pin.sym} 3560 -690 2 0 {name=l92 sig_type=std_logic lab=S}
T {MSP W=2 L=0.35
Switch size fixed for the
array, body at S. On for a
cell that is on.} 3580 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3520 -420 0 0 {name=MSN
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 3500 -420 3480 -420 {lab=GN}
C {devices/lab_pin.sym} 3480 -420 0 0 {name=l93 sig_type=std_logic lab=GN}
N 3540 -450 3540 -470 {lab=S}
C {devices/lab_pin.sym} 3540 -470 3 0 {name=l94 sig_type=std_logic lab=S}
N 3540 -390 3540 -370 {lab=OUTN}
C {devices/lab_pin.sym} 3540 -370 1 0 {name=l95 sig_type=std_logic lab=OUTN}
N 3540 -420 3560 -420 {lab=S}
C {devices/lab_pin.sym} 3560 -420 2 0 {name=l96 sig_type=std_logic lab=S}
T {MSN W=2 L=0.35
On for a cell that is off, as
MSP.} 3580 -460 0 0 0.2 0.2 {}
