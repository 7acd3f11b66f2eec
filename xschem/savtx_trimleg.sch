v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -760 0 0 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -500 -710 0 0 {name=p_VSSA lab=VSSA}
C {devices/iopin.sym} -500 -660 0 0 {name=p_VDDL lab=VDDL}
C {devices/iopin.sym} -500 -610 0 0 {name=p_VSSD lab=VSSD}
C {devices/ipin.sym} -500 -560 0 0 {name=p_VBPREF lab=VBPREF}
C {devices/ipin.sym} -500 -510 0 0 {name=p_VBCREF lab=VBCREF}
C {devices/ipin.sym} -500 -460 0 0 {name=p_TRIM0 lab=TRIM0}
C {devices/ipin.sym} -500 -410 0 0 {name=p_TRIM1 lab=TRIM1}
C {devices/ipin.sym} -500 -360 0 0 {name=p_TRIM2 lab=TRIM2}
C {devices/ipin.sym} -500 -310 0 0 {name=p_TRIM3 lab=TRIM3}
C {devices/ipin.sym} -500 -260 0 0 {name=p_TRIM4 lab=TRIM4}
C {devices/ipin.sym} -500 -210 0 0 {name=p_TRIM5 lab=TRIM5}
C {devices/opin.sym} -500 -160 0 0 {name=p_VBN lab=VBN}
C {devices/opin.sym} -500 -110 0 0 {name=p_VBNC lab=VBNC}
T {COPY} -60 -900 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -760 0 0 {name=MCOPY1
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
N 20 -730 20 -710 {lab=XCOPY}
C {devices/lab_pin.sym} 20 -710 0 1 {name=l3 sig_type=std_logic lab=XCOPY}
N 20 -760 60 -760 {lab=VDDA}
C {devices/lab_pin.sym} 60 -760 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -580 0 0 {name=MCOPYC1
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
N 20 -610 20 -630 {lab=XCOPY}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l5 sig_type=std_logic lab=XCOPY}
N -20 -580 -40 -580 {lab=VBCREF}
C {devices/lab_pin.sym} -40 -580 0 0 {name=l6 sig_type=std_logic lab=VBCREF}
N 20 -550 20 -530 {lab=VBN}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l7 sig_type=std_logic lab=VBN}
N 20 -580 60 -580 {lab=VDDA}
C {devices/lab_pin.sym} 60 -580 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -760 0 0 {name=MCOPY2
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
N 300 -730 300 -710 {lab=XCOPY}
C {devices/lab_pin.sym} 300 -710 0 1 {name=l11 sig_type=std_logic lab=XCOPY}
N 300 -760 340 -760 {lab=VDDA}
C {devices/lab_pin.sym} 340 -760 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -580 0 0 {name=MCOPYC2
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
N 300 -610 300 -630 {lab=XCOPY}
C {devices/lab_pin.sym} 300 -630 0 1 {name=l13 sig_type=std_logic lab=XCOPY}
N 260 -580 240 -580 {lab=VBCREF}
C {devices/lab_pin.sym} 240 -580 0 0 {name=l14 sig_type=std_logic lab=VBCREF}
N 300 -550 300 -530 {lab=VBN}
C {devices/lab_pin.sym} 300 -530 0 1 {name=l15 sig_type=std_logic lab=VBN}
N 300 -580 340 -580 {lab=VDDA}
C {devices/lab_pin.sym} 340 -580 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -760 0 0 {name=MCOPY3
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
N 580 -730 580 -710 {lab=XCOPY}
C {devices/lab_pin.sym} 580 -710 0 1 {name=l19 sig_type=std_logic lab=XCOPY}
N 580 -760 620 -760 {lab=VDDA}
C {devices/lab_pin.sym} 620 -760 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -580 0 0 {name=MCOPYC3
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
N 580 -610 580 -630 {lab=XCOPY}
C {devices/lab_pin.sym} 580 -630 0 1 {name=l21 sig_type=std_logic lab=XCOPY}
N 540 -580 520 -580 {lab=VBCREF}
C {devices/lab_pin.sym} 520 -580 0 0 {name=l22 sig_type=std_logic lab=VBCREF}
N 580 -550 580 -530 {lab=VBN}
C {devices/lab_pin.sym} 580 -530 0 1 {name=l23 sig_type=std_logic lab=VBN}
N 580 -580 620 -580 {lab=VDDA}
C {devices/lab_pin.sym} 620 -580 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -760 0 0 {name=MCOPY4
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
N 860 -730 860 -710 {lab=XCOPY}
C {devices/lab_pin.sym} 860 -710 0 1 {name=l27 sig_type=std_logic lab=XCOPY}
N 860 -760 900 -760 {lab=VDDA}
C {devices/lab_pin.sym} 900 -760 0 1 {name=l28 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -580 0 0 {name=MCOPYC4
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
N 860 -610 860 -630 {lab=XCOPY}
C {devices/lab_pin.sym} 860 -630 0 1 {name=l29 sig_type=std_logic lab=XCOPY}
N 820 -580 800 -580 {lab=VBCREF}
C {devices/lab_pin.sym} 800 -580 0 0 {name=l30 sig_type=std_logic lab=VBCREF}
N 860 -550 860 -530 {lab=VBN}
C {devices/lab_pin.sym} 860 -530 0 1 {name=l31 sig_type=std_logic lab=VBN}
N 860 -580 900 -580 {lab=VDDA}
C {devices/lab_pin.sym} 900 -580 0 1 {name=l32 sig_type=std_logic lab=VDDA}
T {MCOPY1 to MCOPY4: as the reference,
L = 10 against the mismatch with it} 1120 -790 0 0 0.25 0.25 {}
T {MCOPYC1 to MCOPYC4:
unit cascode} 1120 -610 0 0 0.25 0.25 {}
T {CASCODED DIODE} -60 -440 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MNC1
W=8
L=1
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
N 20 -330 20 -350 {lab=VBN}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l33 sig_type=std_logic lab=VBN}
N -20 -300 -40 -300 {lab=VBNC}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l34 sig_type=std_logic lab=VBNC}
N 20 -270 20 -250 {lab=XN}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l35 sig_type=std_logic lab=XN}
N 20 -300 60 -300 {lab=VSSA}
C {devices/lab_pin.sym} 60 -300 0 1 {name=l36 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=MND1
W=15.28
L=4
nf=2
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
N 20 -150 20 -170 {lab=XN}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l37 sig_type=std_logic lab=XN}
N -20 -120 -40 -120 {lab=VBN}
C {devices/lab_pin.sym} -40 -120 0 0 {name=l38 sig_type=std_logic lab=VBN}
N 20 -90 20 -70 {lab=VSSA}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l39 sig_type=std_logic lab=VSSA}
N 20 -120 60 -120 {lab=VSSA}
C {devices/lab_pin.sym} 60 -120 0 1 {name=l40 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 280 -300 0 0 {name=MNC2
W=8
L=1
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
N 300 -330 300 -350 {lab=VBN}
C {devices/lab_pin.sym} 300 -350 0 1 {name=l41 sig_type=std_logic lab=VBN}
N 260 -300 240 -300 {lab=VBNC}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l42 sig_type=std_logic lab=VBNC}
N 300 -270 300 -250 {lab=XN}
C {devices/lab_pin.sym} 300 -250 0 1 {name=l43 sig_type=std_logic lab=XN}
N 300 -300 340 -300 {lab=VSSA}
C {devices/lab_pin.sym} 340 -300 0 1 {name=l44 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 280 -120 0 0 {name=MND2
W=15.28
L=4
nf=2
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
N 300 -150 300 -170 {lab=XN}
C {devices/lab_pin.sym} 300 -170 0 1 {name=l45 sig_type=std_logic lab=XN}
N 260 -120 240 -120 {lab=VBN}
C {devices/lab_pin.sym} 240 -120 0 0 {name=l46 sig_type=std_logic lab=VBN}
N 300 -90 300 -70 {lab=VSSA}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l47 sig_type=std_logic lab=VSSA}
N 300 -120 340 -120 {lab=VSSA}
C {devices/lab_pin.sym} 340 -120 0 1 {name=l48 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 560 -300 0 0 {name=MNC3
W=8
L=1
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
N 580 -330 580 -350 {lab=VBN}
C {devices/lab_pin.sym} 580 -350 0 1 {name=l49 sig_type=std_logic lab=VBN}
N 540 -300 520 -300 {lab=VBNC}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l50 sig_type=std_logic lab=VBNC}
N 580 -270 580 -250 {lab=XN}
C {devices/lab_pin.sym} 580 -250 0 1 {name=l51 sig_type=std_logic lab=XN}
N 580 -300 620 -300 {lab=VSSA}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l52 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 560 -120 0 0 {name=MND3
W=15.28
L=4
nf=2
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
N 580 -150 580 -170 {lab=XN}
C {devices/lab_pin.sym} 580 -170 0 1 {name=l53 sig_type=std_logic lab=XN}
N 540 -120 520 -120 {lab=VBN}
C {devices/lab_pin.sym} 520 -120 0 0 {name=l54 sig_type=std_logic lab=VBN}
N 580 -90 580 -70 {lab=VSSA}
C {devices/lab_pin.sym} 580 -70 0 1 {name=l55 sig_type=std_logic lab=VSSA}
N 580 -120 620 -120 {lab=VSSA}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l56 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 840 -300 0 0 {name=MNC4
W=8
L=1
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
N 860 -330 860 -350 {lab=VBN}
C {devices/lab_pin.sym} 860 -350 0 1 {name=l57 sig_type=std_logic lab=VBN}
N 820 -300 800 -300 {lab=VBNC}
C {devices/lab_pin.sym} 800 -300 0 0 {name=l58 sig_type=std_logic lab=VBNC}
N 860 -270 860 -250 {lab=XN}
C {devices/lab_pin.sym} 860 -250 0 1 {name=l59 sig_type=std_logic lab=XN}
N 860 -300 900 -300 {lab=VSSA}
C {devices/lab_pin.sym} 900 -300 0 1 {name=l60 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 840 -120 0 0 {name=MND4
W=15.28
L=4
nf=2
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
N 860 -150 860 -170 {lab=XN}
C {devices/lab_pin.sym} 860 -170 0 1 {name=l61 sig_type=std_logic lab=XN}
N 820 -120 800 -120 {lab=VBN}
C {devices/lab_pin.sym} 800 -120 0 0 {name=l62 sig_type=std_logic lab=VBN}
N 860 -90 860 -70 {lab=VSSA}
C {devices/lab_pin.sym} 860 -70 0 1 {name=l63 sig_type=std_logic lab=VSSA}
N 860 -120 900 -120 {lab=VSSA}
C {devices/lab_pin.sym} 900 -120 0 1 {name=l64 sig_type=std_logic lab=VSSA}
T {MNC1 to MNC4:
cascode, as in a row} 1120 -330 0 0 0.25 0.25 {}
T {MND1 to MND4: a row device less the
31 trim units that mid code joins} 1120 -150 0 0 0.25 0.25 {}
T {TRIM} 1700 -900 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -760 0 0 {name=MTU[62:0]
W=1
L=17.5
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
N 1820 -790 1820 -810 {lab=TD5*32,TD4*16,TD3*8,TD2*4,TD1*2,TD0}
C {devices/lab_pin.sym} 1820 -810 0 1 {name=l65 sig_type=std_logic lab=TD5*32,TD4*16,TD3*8,TD2*4,TD1*2,TD0}
N 1780 -760 1760 -760 {lab=XT}
C {devices/lab_pin.sym} 1760 -760 0 0 {name=l66 sig_type=std_logic lab=XT}
N 1820 -730 1820 -710 {lab=TM[62:0]}
C {devices/lab_pin.sym} 1820 -710 0 1 {name=l67 sig_type=std_logic lab=TM[62:0]}
N 1820 -760 1860 -760 {lab=VSSA}
C {devices/lab_pin.sym} 1860 -760 0 1 {name=l68 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -580 0 0 {name=MTL[62:0]
W=1
L=17.5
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
N 1820 -610 1820 -630 {lab=TM[62:0]}
C {devices/lab_pin.sym} 1820 -630 0 1 {name=l69 sig_type=std_logic lab=TM[62:0]}
N 1780 -580 1760 -580 {lab=XT}
C {devices/lab_pin.sym} 1760 -580 0 0 {name=l70 sig_type=std_logic lab=XT}
N 1820 -550 1820 -530 {lab=VSSA}
C {devices/lab_pin.sym} 1820 -530 0 1 {name=l71 sig_type=std_logic lab=VSSA}
N 1820 -580 1860 -580 {lab=VSSA}
C {devices/lab_pin.sym} 1860 -580 0 1 {name=l72 sig_type=std_logic lab=VSSA}
T {MTU, MTL: 63 units of two in series, bit k has
2^k of them. A unit mirrors MTR and MTRL, a fixed
share of the copy current at every process and
code. sigma(Vth) 0.57 mV a unit.} 2300 -800 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=MSW[5:0]
W=1
L=0.5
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
N 1820 -330 1820 -350 {lab=XN}
C {devices/lab_pin.sym} 1820 -350 0 1 {name=l73 sig_type=std_logic lab=XN}
N 1780 -300 1760 -300 {lab=EN5,EN4,EN3,EN2,EN1,EN0}
C {devices/lab_pin.sym} 1760 -300 0 0 {name=l74 sig_type=std_logic lab=EN5,EN4,EN3,EN2,EN1,EN0}
N 1820 -270 1820 -250 {lab=TD5,TD4,TD3,TD2,TD1,TD0}
C {devices/lab_pin.sym} 1820 -250 0 1 {name=l75 sig_type=std_logic lab=TD5,TD4,TD3,TD2,TD1,TD0}
N 1820 -300 1860 -300 {lab=VSSA}
C {devices/lab_pin.sym} 1860 -300 0 1 {name=l76 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -300 0 0 {name=MSD[5:0]
W=1
L=0.5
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
N 2320 -330 2320 -350 {lab=TD5,TD4,TD3,TD2,TD1,TD0}
C {devices/lab_pin.sym} 2320 -350 0 1 {name=l77 sig_type=std_logic lab=TD5,TD4,TD3,TD2,TD1,TD0}
N 2280 -300 2260 -300 {lab=TRIM5,TRIM4,TRIM3,TRIM2,TRIM1,TRIM0}
C {devices/lab_pin.sym} 2260 -300 0 0 {name=l78 sig_type=std_logic lab=TRIM5,TRIM4,TRIM3,TRIM2,TRIM1,TRIM0}
N 2320 -270 2320 -250 {lab=VSSA}
C {devices/lab_pin.sym} 2320 -250 0 1 {name=l79 sig_type=std_logic lab=VSSA}
N 2320 -300 2360 -300 {lab=VSSA}
C {devices/lab_pin.sym} 2360 -300 0 1 {name=l80 sig_type=std_logic lab=VSSA}
T {bit k joins the diode through MSW while
TRIM k is low, so full scale rises with the
code. While it is high MSD holds the bit's
drains at VSSA, so no node floats.} 2560 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -120 0 0 {name=MIP[5:0]
W=1
L=0.15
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
N 1820 -150 1820 -170 {lab=VDDL}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l81 sig_type=std_logic lab=VDDL}
N 1780 -120 1760 -120 {lab=TRIM5,TRIM4,TRIM3,TRIM2,TRIM1,TRIM0}
C {devices/lab_pin.sym} 1760 -120 0 0 {name=l82 sig_type=std_logic lab=TRIM5,TRIM4,TRIM3,TRIM2,TRIM1,TRIM0}
N 1820 -90 1820 -70 {lab=EN5,EN4,EN3,EN2,EN1,EN0}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l83 sig_type=std_logic lab=EN5,EN4,EN3,EN2,EN1,EN0}
N 1820 -120 1860 -120 {lab=VDDL}
C {devices/lab_pin.sym} 1860 -120 0 1 {name=l84 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 1800 60 0 0 {name=MIN[5:0]
W=0.5
L=0.15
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
N 1820 30 1820 10 {lab=EN5,EN4,EN3,EN2,EN1,EN0}
C {devices/lab_pin.sym} 1820 10 0 1 {name=l85 sig_type=std_logic lab=EN5,EN4,EN3,EN2,EN1,EN0}
N 1780 60 1760 60 {lab=TRIM5,TRIM4,TRIM3,TRIM2,TRIM1,TRIM0}
C {devices/lab_pin.sym} 1760 60 0 0 {name=l86 sig_type=std_logic lab=TRIM5,TRIM4,TRIM3,TRIM2,TRIM1,TRIM0}
N 1820 90 1820 110 {lab=VSSD}
C {devices/lab_pin.sym} 1820 110 0 1 {name=l87 sig_type=std_logic lab=VSSD}
N 1820 60 1860 60 {lab=VSSD}
C {devices/lab_pin.sym} 1860 60 0 1 {name=l88 sig_type=std_logic lab=VSSD}
T {static inverters} 2300 -40 0 0 0.25 0.25 {}
T {CASCODE BIAS} 3000 -900 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -760 0 0 {name=MBP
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
N 3120 -790 3120 -810 {lab=VDDA}
C {devices/lab_pin.sym} 3120 -810 0 1 {name=l89 sig_type=std_logic lab=VDDA}
N 3080 -760 3060 -760 {lab=VBPREF}
C {devices/lab_pin.sym} 3060 -760 0 0 {name=l90 sig_type=std_logic lab=VBPREF}
N 3120 -730 3120 -710 {lab=VBNC}
C {devices/lab_pin.sym} 3120 -710 0 1 {name=l91 sig_type=std_logic lab=VBNC}
N 3120 -760 3160 -760 {lab=VDDA}
C {devices/lab_pin.sym} 3160 -760 0 1 {name=l92 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/res_high_po.sym} 3120 -560 0 0 {name=RN
W=0.35
L=65
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3120 -590 0 1 {name=l93 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 3120 -530 0 1 {name=l94 sig_type=std_logic lab=XY}
C {devices/lab_pin.sym} 3100 -560 0 0 {name=l95 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -340 0 0 {name=MNY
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
N 3120 -370 3120 -390 {lab=XY}
C {devices/lab_pin.sym} 3120 -390 0 1 {name=l96 sig_type=std_logic lab=XY}
N 3080 -340 3060 -340 {lab=XY}
C {devices/lab_pin.sym} 3060 -340 0 0 {name=l97 sig_type=std_logic lab=XY}
N 3120 -310 3120 -290 {lab=VSSA}
C {devices/lab_pin.sym} 3120 -290 0 1 {name=l98 sig_type=std_logic lab=VSSA}
N 3120 -340 3160 -340 {lab=VSSA}
C {devices/lab_pin.sym} 3160 -340 0 1 {name=l99 sig_type=std_logic lab=VSSA}
T {an eighth of the
reference, 5 uA} 3300 -790 0 0 0.25 0.25 {}
T {sets VDS of the
NMOS mirror bottoms} 3300 -590 0 0 0.25 0.25 {}
T {half a row device,
same density} 3300 -370 0 0 0.25 0.25 {}
T {TRIM BIAS} 3000 -160 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -20 0 0 {name=MTB
W=0.95
L=20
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
N 3120 -50 3120 -70 {lab=VDDA}
C {devices/lab_pin.sym} 3120 -70 0 1 {name=l100 sig_type=std_logic lab=VDDA}
N 3080 -20 3060 -20 {lab=VBPREF}
C {devices/lab_pin.sym} 3060 -20 0 0 {name=l101 sig_type=std_logic lab=VBPREF}
N 3120 10 3120 30 {lab=XT}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l102 sig_type=std_logic lab=XT}
N 3120 -20 3160 -20 {lab=VDDA}
C {devices/lab_pin.sym} 3160 -20 0 1 {name=l103 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3100 160 0 0 {name=MTR[8:0]
W=1
L=17.5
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
N 3120 130 3120 110 {lab=XT}
C {devices/lab_pin.sym} 3120 110 0 1 {name=l104 sig_type=std_logic lab=XT}
N 3080 160 3060 160 {lab=XT}
C {devices/lab_pin.sym} 3060 160 0 0 {name=l105 sig_type=std_logic lab=XT}
N 3120 190 3120 210 {lab=TR[8:0]}
C {devices/lab_pin.sym} 3120 210 0 1 {name=l106 sig_type=std_logic lab=TR[8:0]}
N 3120 160 3160 160 {lab=VSSA}
C {devices/lab_pin.sym} 3160 160 0 1 {name=l107 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3100 340 0 0 {name=MTRL[8:0]
W=1
L=17.5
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
N 3120 310 3120 290 {lab=TR[8:0]}
C {devices/lab_pin.sym} 3120 290 0 1 {name=l108 sig_type=std_logic lab=TR[8:0]}
N 3080 340 3060 340 {lab=XT}
C {devices/lab_pin.sym} 3060 340 0 0 {name=l109 sig_type=std_logic lab=XT}
N 3120 370 3120 390 {lab=VSSA}
C {devices/lab_pin.sym} 3120 390 0 1 {name=l110 sig_type=std_logic lab=VSSA}
N 3120 340 3160 340 {lab=VSSA}
C {devices/lab_pin.sym} 3160 340 0 1 {name=l111 sig_type=std_logic lab=VSSA}
T {W/L of 1/21 on VBPREF:\n0.47 uA into nine units} 3300 -50 0 0 0.25 0.25 {}
T {MTR, MTRL: a unit mirrors 52 nA,\n0.135 % of full scale at ss} 3300 130 0 0 0.25 0.25 {}
C {devices/ipin.sym} -500 -60 0 0 {name=p_PD lab=PD}
T {POWER-DOWN} -60 520 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 660 0 0 {name=MPDN
W=1
L=0.5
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
N 260 630 260 610 {lab=VBN}
C {devices/lab_pin.sym} 260 610 0 1 {name=l901 sig_type=std_logic lab=VBN}
N 220 660 200 660 {lab=PD}
C {devices/lab_pin.sym} 200 660 0 0 {name=l902 sig_type=std_logic lab=PD}
N 260 690 260 710 {lab=VSSA}
C {devices/lab_pin.sym} 260 710 0 1 {name=l903 sig_type=std_logic lab=VSSA}
N 260 660 300 660 {lab=VSSA}
C {devices/lab_pin.sym} 300 660 0 1 {name=l904 sig_type=std_logic lab=VSSA}
T {VBN and VBNC to VSSA: the
manifold, the switch bias and
the array off; the copy leg is
off with VBPREF at VDDA} 440 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 840 0 0 {name=MPDC
W=1
L=0.5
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
N 260 810 260 790 {lab=VBNC}
C {devices/lab_pin.sym} 260 790 0 1 {name=l905 sig_type=std_logic lab=VBNC}
N 220 840 200 840 {lab=PD}
C {devices/lab_pin.sym} 200 840 0 0 {name=l906 sig_type=std_logic lab=PD}
N 260 870 260 890 {lab=VSSA}
C {devices/lab_pin.sym} 260 890 0 1 {name=l907 sig_type=std_logic lab=VSSA}
N 260 840 300 840 {lab=VSSA}
C {devices/lab_pin.sym} 300 840 0 1 {name=l908 sig_type=std_logic lab=VSSA}
T {XT START-UP} 1700 520 0 0 0.5 0.5 {}
T {MTB alone takes several microseconds to charge the gates of
72 units. While XT is low MKD lets MKP pull XK high and MKF
charges XT. Near XT's final value MKD holds XK low and MKF is
off by 0.6 V, so the units' current is MTB's alone. MKP takes
its current from VBN, which loads nothing in the reference loop.} 1700 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 840 0 0 {name=MKN
W=1
L=3.5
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
N 1920 810 1920 790 {lab=XM}
C {devices/lab_pin.sym} 1920 790 0 1 {name=l909 sig_type=std_logic lab=XM}
N 1880 840 1860 840 {lab=VBN}
C {devices/lab_pin.sym} 1860 840 0 0 {name=l910 sig_type=std_logic lab=VBN}
N 1920 870 1920 890 {lab=VSSA}
C {devices/lab_pin.sym} 1920 890 0 1 {name=l911 sig_type=std_logic lab=VSSA}
N 1920 840 1960 840 {lab=VSSA}
C {devices/lab_pin.sym} 1960 840 0 1 {name=l912 sig_type=std_logic lab=VSSA}
T {about 0.5 uA} 2100 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1020 0 0 {name=MKM
W=2
L=4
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
N 1920 990 1920 970 {lab=VDDA}
C {devices/lab_pin.sym} 1920 970 0 1 {name=l913 sig_type=std_logic lab=VDDA}
N 1880 1020 1860 1020 {lab=XM}
C {devices/lab_pin.sym} 1860 1020 0 0 {name=l914 sig_type=std_logic lab=XM}
N 1920 1050 1920 1070 {lab=XM}
C {devices/lab_pin.sym} 1920 1070 0 1 {name=l915 sig_type=std_logic lab=XM}
N 1920 1020 1960 1020 {lab=VDDA}
C {devices/lab_pin.sym} 1960 1020 0 1 {name=l916 sig_type=std_logic lab=VDDA}
T {2/4 for 2 % matching} 2100 1000 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1200 0 0 {name=MKP
W=2
L=4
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
N 1920 1170 1920 1150 {lab=VDDA}
C {devices/lab_pin.sym} 1920 1150 0 1 {name=l917 sig_type=std_logic lab=VDDA}
N 1880 1200 1860 1200 {lab=XM}
C {devices/lab_pin.sym} 1860 1200 0 0 {name=l918 sig_type=std_logic lab=XM}
N 1920 1230 1920 1250 {lab=XK}
C {devices/lab_pin.sym} 1920 1250 0 1 {name=l919 sig_type=std_logic lab=XK}
N 1920 1200 1960 1200 {lab=VDDA}
C {devices/lab_pin.sym} 1960 1200 0 1 {name=l920 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1380 0 0 {name=MKD
W=1
L=2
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
N 1920 1350 1920 1330 {lab=XK}
C {devices/lab_pin.sym} 1920 1330 0 1 {name=l921 sig_type=std_logic lab=XK}
N 1880 1380 1860 1380 {lab=XT}
C {devices/lab_pin.sym} 1860 1380 0 0 {name=l922 sig_type=std_logic lab=XT}
N 1920 1410 1920 1430 {lab=VSSA}
C {devices/lab_pin.sym} 1920 1430 0 1 {name=l923 sig_type=std_logic lab=VSSA}
N 1920 1380 1960 1380 {lab=VSSA}
C {devices/lab_pin.sym} 1960 1380 0 1 {name=l924 sig_type=std_logic lab=VSSA}
T {at XT's final value it
would carry 1.5 to 1.9
times MKP's current} 2100 1360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1560 0 0 {name=MKF
W=1
L=1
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
N 1920 1530 1920 1510 {lab=VDDA}
C {devices/lab_pin.sym} 1920 1510 0 1 {name=l925 sig_type=std_logic lab=VDDA}
N 1880 1560 1860 1560 {lab=XK}
C {devices/lab_pin.sym} 1860 1560 0 0 {name=l926 sig_type=std_logic lab=XK}
N 1920 1590 1920 1610 {lab=XT}
C {devices/lab_pin.sym} 1920 1610 0 1 {name=l927 sig_type=std_logic lab=XT}
N 1920 1560 1960 1560 {lab=VSSA}
C {devices/lab_pin.sym} 1960 1560 0 1 {name=l928 sig_type=std_logic lab=VSSA}
T {up to tens of uA into XT} 2100 1540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1740 0 0 {name=MPDK
W=0.42
L=0.5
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
N 1920 1710 1920 1690 {lab=XK}
C {devices/lab_pin.sym} 1920 1690 0 1 {name=l929 sig_type=std_logic lab=XK}
N 1880 1740 1860 1740 {lab=PD}
C {devices/lab_pin.sym} 1860 1740 0 0 {name=l930 sig_type=std_logic lab=PD}
N 1920 1770 1920 1790 {lab=VSSA}
C {devices/lab_pin.sym} 1920 1790 0 1 {name=l931 sig_type=std_logic lab=VSSA}
N 1920 1740 1960 1740 {lab=VSSA}
C {devices/lab_pin.sym} 1960 1740 0 1 {name=l932 sig_type=std_logic lab=VSSA}
T {kick off in power-down} 2100 1720 0 0 0.25 0.25 {}
