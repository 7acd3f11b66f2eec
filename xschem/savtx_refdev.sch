v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -760 0 0 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -500 -710 0 0 {name=p_VSSA lab=VSSA}
C {devices/ipin.sym} -500 -660 0 0 {name=p_VBPREF lab=VBPREF}
C {devices/iopin.sym} -500 -610 0 0 {name=p_RSET lab=RSET}
C {devices/opin.sym} -500 -560 0 0 {name=p_VBCREF lab=VBCREF}
T {REFERENCE} -60 -900 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -760 0 0 {name=MREF1
W=10
L=10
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
N 20 -790 20 -810 {lab=VDDA}
C {devices/lab_pin.sym} 20 -810 0 1 {name=l1 sig_type=std_logic lab=VDDA}
N -20 -760 -40 -760 {lab=VBPREF}
C {devices/lab_pin.sym} -40 -760 0 0 {name=l2 sig_type=std_logic lab=VBPREF}
N 20 -730 20 -710 {lab=XREF}
C {devices/lab_pin.sym} 20 -710 0 1 {name=l3 sig_type=std_logic lab=XREF}
N 20 -760 60 -760 {lab=VDDA}
C {devices/lab_pin.sym} 60 -760 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -580 0 0 {name=MREFC1
W=4
L=0.5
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
N 20 -610 20 -630 {lab=XREF}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l5 sig_type=std_logic lab=XREF}
N -20 -580 -40 -580 {lab=VBCREF}
C {devices/lab_pin.sym} -40 -580 0 0 {name=l6 sig_type=std_logic lab=VBCREF}
N 20 -550 20 -530 {lab=RSET}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l7 sig_type=std_logic lab=RSET}
N 20 -580 60 -580 {lab=VDDA}
C {devices/lab_pin.sym} 60 -580 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -760 0 0 {name=MREF2
W=10
L=10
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
N 300 -790 300 -810 {lab=VDDA}
C {devices/lab_pin.sym} 300 -810 0 1 {name=l9 sig_type=std_logic lab=VDDA}
N 260 -760 240 -760 {lab=VBPREF}
C {devices/lab_pin.sym} 240 -760 0 0 {name=l10 sig_type=std_logic lab=VBPREF}
N 300 -730 300 -710 {lab=XREF}
C {devices/lab_pin.sym} 300 -710 0 1 {name=l11 sig_type=std_logic lab=XREF}
N 300 -760 340 -760 {lab=VDDA}
C {devices/lab_pin.sym} 340 -760 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -580 0 0 {name=MREFC2
W=4
L=0.5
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
N 300 -610 300 -630 {lab=XREF}
C {devices/lab_pin.sym} 300 -630 0 1 {name=l13 sig_type=std_logic lab=XREF}
N 260 -580 240 -580 {lab=VBCREF}
C {devices/lab_pin.sym} 240 -580 0 0 {name=l14 sig_type=std_logic lab=VBCREF}
N 300 -550 300 -530 {lab=RSET}
C {devices/lab_pin.sym} 300 -530 0 1 {name=l15 sig_type=std_logic lab=RSET}
N 300 -580 340 -580 {lab=VDDA}
C {devices/lab_pin.sym} 340 -580 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -760 0 0 {name=MREF3
W=10
L=10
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
N 580 -790 580 -810 {lab=VDDA}
C {devices/lab_pin.sym} 580 -810 0 1 {name=l17 sig_type=std_logic lab=VDDA}
N 540 -760 520 -760 {lab=VBPREF}
C {devices/lab_pin.sym} 520 -760 0 0 {name=l18 sig_type=std_logic lab=VBPREF}
N 580 -730 580 -710 {lab=XREF}
C {devices/lab_pin.sym} 580 -710 0 1 {name=l19 sig_type=std_logic lab=XREF}
N 580 -760 620 -760 {lab=VDDA}
C {devices/lab_pin.sym} 620 -760 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -580 0 0 {name=MREFC3
W=4
L=0.5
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
N 580 -610 580 -630 {lab=XREF}
C {devices/lab_pin.sym} 580 -630 0 1 {name=l21 sig_type=std_logic lab=XREF}
N 540 -580 520 -580 {lab=VBCREF}
C {devices/lab_pin.sym} 520 -580 0 0 {name=l22 sig_type=std_logic lab=VBCREF}
N 580 -550 580 -530 {lab=RSET}
C {devices/lab_pin.sym} 580 -530 0 1 {name=l23 sig_type=std_logic lab=RSET}
N 580 -580 620 -580 {lab=VDDA}
C {devices/lab_pin.sym} 620 -580 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -760 0 0 {name=MREF4
W=10
L=10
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
N 860 -790 860 -810 {lab=VDDA}
C {devices/lab_pin.sym} 860 -810 0 1 {name=l25 sig_type=std_logic lab=VDDA}
N 820 -760 800 -760 {lab=VBPREF}
C {devices/lab_pin.sym} 800 -760 0 0 {name=l26 sig_type=std_logic lab=VBPREF}
N 860 -730 860 -710 {lab=XREF}
C {devices/lab_pin.sym} 860 -710 0 1 {name=l27 sig_type=std_logic lab=XREF}
N 860 -760 900 -760 {lab=VDDA}
C {devices/lab_pin.sym} 900 -760 0 1 {name=l28 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -580 0 0 {name=MREFC4
W=4
L=0.5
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
N 860 -610 860 -630 {lab=XREF}
C {devices/lab_pin.sym} 860 -630 0 1 {name=l29 sig_type=std_logic lab=XREF}
N 820 -580 800 -580 {lab=VBCREF}
C {devices/lab_pin.sym} 800 -580 0 0 {name=l30 sig_type=std_logic lab=VBCREF}
N 860 -550 860 -530 {lab=RSET}
C {devices/lab_pin.sym} 860 -530 0 1 {name=l31 sig_type=std_logic lab=RSET}
N 860 -580 900 -580 {lab=VDDA}
C {devices/lab_pin.sym} 900 -580 0 1 {name=l32 sig_type=std_logic lab=VDDA}
T {MREF1 to MREF4: 10 uA;
L = 10 against the
mismatch with the copies} 1120 -790 0 0 0.25 0.25 {}
T {MREFC1 to MREFC4:
unit cascode} 1120 -610 0 0 0.25 0.25 {}
T {CASCODE BIAS} 1700 -900 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -760 0 0 {name=MPT
W=1.5
L=4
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
N 1820 -790 1820 -810 {lab=VDDA}
C {devices/lab_pin.sym} 1820 -810 0 1 {name=l33 sig_type=std_logic lab=VDDA}
N 1780 -760 1760 -760 {lab=VBCREF}
C {devices/lab_pin.sym} 1760 -760 0 0 {name=l34 sig_type=std_logic lab=VBCREF}
N 1820 -730 1820 -710 {lab=XB}
C {devices/lab_pin.sym} 1820 -710 0 1 {name=l35 sig_type=std_logic lab=XB}
N 1820 -760 1860 -760 {lab=VDDA}
C {devices/lab_pin.sym} 1860 -760 0 1 {name=l36 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -580 0 0 {name=MPC
W=2
L=0.5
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
N 1820 -610 1820 -630 {lab=XB}
C {devices/lab_pin.sym} 1820 -630 0 1 {name=l37 sig_type=std_logic lab=XB}
N 1780 -580 1760 -580 {lab=VBCREF}
C {devices/lab_pin.sym} 1760 -580 0 0 {name=l38 sig_type=std_logic lab=VBCREF}
N 1820 -550 1820 -530 {lab=VBCREF}
C {devices/lab_pin.sym} 1820 -530 0 1 {name=l39 sig_type=std_logic lab=VBCREF}
N 1820 -580 1860 -580 {lab=VDDA}
C {devices/lab_pin.sym} 1860 -580 0 1 {name=l40 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -380 0 0 {name=MNS
W=8
L=4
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
N 1820 -410 1820 -430 {lab=VBCREF}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l41 sig_type=std_logic lab=VBCREF}
N 1780 -380 1760 -380 {lab=XY}
C {devices/lab_pin.sym} 1760 -380 0 0 {name=l42 sig_type=std_logic lab=XY}
N 1820 -350 1820 -330 {lab=VSSA}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l43 sig_type=std_logic lab=VSSA}
N 1820 -380 1860 -380 {lab=VSSA}
C {devices/lab_pin.sym} 1860 -380 0 1 {name=l44 sig_type=std_logic lab=VSSA}
T {half the triode
device of a row} 2000 -790 0 0 0.25 0.25 {}
T {half a cascode,
same density} 2000 -610 0 0 0.25 0.25 {}
T {as MNY, 5 uA for
the VBCREF branch} 2000 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -760 0 0 {name=MBP
W=5
L=10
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
N 2520 -790 2520 -810 {lab=VDDA}
C {devices/lab_pin.sym} 2520 -810 0 1 {name=l45 sig_type=std_logic lab=VDDA}
N 2480 -760 2460 -760 {lab=VBPREF}
C {devices/lab_pin.sym} 2460 -760 0 0 {name=l46 sig_type=std_logic lab=VBPREF}
N 2520 -730 2520 -710 {lab=XY}
C {devices/lab_pin.sym} 2520 -710 0 1 {name=l47 sig_type=std_logic lab=XY}
N 2520 -760 2560 -760 {lab=VDDA}
C {devices/lab_pin.sym} 2560 -760 0 1 {name=l48 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -380 0 0 {name=MNY
W=8
L=4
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
N 2520 -410 2520 -430 {lab=XY}
C {devices/lab_pin.sym} 2520 -430 0 1 {name=l49 sig_type=std_logic lab=XY}
N 2480 -380 2460 -380 {lab=XY}
C {devices/lab_pin.sym} 2460 -380 0 0 {name=l50 sig_type=std_logic lab=XY}
N 2520 -350 2520 -330 {lab=VSSA}
C {devices/lab_pin.sym} 2520 -330 0 1 {name=l51 sig_type=std_logic lab=VSSA}
N 2520 -380 2560 -380 {lab=VSSA}
C {devices/lab_pin.sym} 2560 -380 0 1 {name=l52 sig_type=std_logic lab=VSSA}
T {an eighth of the
reference, 5 uA} 2700 -790 0 0 0.25 0.25 {}
T {half a row device,
same density} 2700 -410 0 0 0.25 0.25 {}
