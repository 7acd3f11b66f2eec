v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE} -40 -680 0 0 0.45 0.45 {}
T {MREF1 to MREF4: 10 uA;
L = 10 against the
mismatch with the copy} 540 -460 0 0 0.2 0.2 {}
T {MREFC1 to MREFC4:
unit cascode} 540 -290 0 0 0.2 0.2 {}
T {COPY} 760 -680 0 0 0.45 0.45 {}
T {MCOPY1 to MCOPY4: as MREF1,
copy into the shared diode} 1340 -460 0 0 0.2 0.2 {}
T {MCOPYC1 to MCOPYC4:
as MREFC1} 1340 -290 0 0 0.2 0.2 {}
T {SHARED DIODE} 340 -150 0 0 0.45 0.45 {}
T {MNC1 to MNC4:
cascode, as in a row} 1340 -70 0 0 0.2 0.2 {}
T {MND1 to MND4: row device,
10 uA, 4 of them as in a row} 1340 110 0 0 0.2 0.2 {}
T {CASCODE BIAS} 1600 -680 0 0 0.45 0.45 {}
T {half the triode
device of a row} 1780 -470 0 0 0.2 0.2 {}
T {half a cascode,
same density} 1780 -310 0 0 0.2 0.2 {}
T {as MNY, 5 uA for
the VBCREF branch} 1580 160 0 1 0.2 0.2 {}
T {an eighth of the
reference, 5 uA} 2140 -470 0 0 0.2 0.2 {}
T {sets VDS of the
NMOS mirror bottoms} 2150 -70 0 0 0.2 0.2 {}
T {half a row device,
same density} 2140 90 0 0 0.2 0.2 {}
N -260 -560 2100 -560 {lab=VDDA}
N -260 240 2100 240 {lab=VSSA}
N -260 -500 2000 -500 {lab=VBPREF}
N -40 -330 1640 -330 {lab=VBCREF}
N 0 -560 0 -470 {lab=VDDA}
N 0 -440 20 -440 {lab=VDDA}
N 20 -470 20 -440 {lab=VDDA}
N 0 -470 20 -470 {lab=VDDA}
N -40 -500 -40 -440 {lab=VBPREF}
N 0 -410 0 -310 {lab=XREF}
N -40 -330 -40 -280 {lab=VBCREF}
N 0 -280 20 -280 {lab=VDDA}
N 20 -280 20 -235 {lab=VDDA}
N 0 -250 0 -200 {lab=RSET}
N 140 -560 140 -470 {lab=VDDA}
N 140 -440 160 -440 {lab=VDDA}
N 160 -470 160 -440 {lab=VDDA}
N 140 -470 160 -470 {lab=VDDA}
N 100 -500 100 -440 {lab=VBPREF}
N 140 -410 140 -310 {lab=XREF}
N 100 -330 100 -280 {lab=VBCREF}
N 140 -280 160 -280 {lab=VDDA}
N 160 -280 160 -235 {lab=VDDA}
N 140 -250 140 -200 {lab=RSET}
N 280 -560 280 -470 {lab=VDDA}
N 280 -440 300 -440 {lab=VDDA}
N 300 -470 300 -440 {lab=VDDA}
N 280 -470 300 -470 {lab=VDDA}
N 240 -500 240 -440 {lab=VBPREF}
N 280 -410 280 -310 {lab=XREF}
N 240 -330 240 -280 {lab=VBCREF}
N 280 -280 300 -280 {lab=VDDA}
N 300 -280 300 -235 {lab=VDDA}
N 280 -250 280 -200 {lab=RSET}
N 420 -560 420 -470 {lab=VDDA}
N 420 -440 440 -440 {lab=VDDA}
N 440 -470 440 -440 {lab=VDDA}
N 420 -470 440 -470 {lab=VDDA}
N 380 -500 380 -440 {lab=VBPREF}
N 420 -410 420 -310 {lab=XREF}
N 380 -330 380 -280 {lab=VBCREF}
N 420 -280 440 -280 {lab=VDDA}
N 440 -280 440 -235 {lab=VDDA}
N 420 -250 420 -200 {lab=RSET}
N 0 -360 140 -360 {lab=XREF}
N 140 -360 280 -360 {lab=XREF}
N 280 -360 420 -360 {lab=XREF}
N -260 -200 420 -200 {lab=RSET}
N 800 -560 800 -470 {lab=VDDA}
N 800 -440 820 -440 {lab=VDDA}
N 820 -470 820 -440 {lab=VDDA}
N 800 -470 820 -470 {lab=VDDA}
N 760 -500 760 -440 {lab=VBPREF}
N 800 -410 800 -310 {lab=XCOPY}
N 760 -330 760 -280 {lab=VBCREF}
N 800 -280 820 -280 {lab=VDDA}
N 820 -280 820 -235 {lab=VDDA}
N 800 -250 800 -200 {lab=VBN}
N 940 -560 940 -470 {lab=VDDA}
N 940 -440 960 -440 {lab=VDDA}
N 960 -470 960 -440 {lab=VDDA}
N 940 -470 960 -470 {lab=VDDA}
N 900 -500 900 -440 {lab=VBPREF}
N 940 -410 940 -310 {lab=XCOPY}
N 900 -330 900 -280 {lab=VBCREF}
N 940 -280 960 -280 {lab=VDDA}
N 960 -280 960 -235 {lab=VDDA}
N 940 -250 940 -200 {lab=VBN}
N 1080 -560 1080 -470 {lab=VDDA}
N 1080 -440 1100 -440 {lab=VDDA}
N 1100 -470 1100 -440 {lab=VDDA}
N 1080 -470 1100 -470 {lab=VDDA}
N 1040 -500 1040 -440 {lab=VBPREF}
N 1080 -410 1080 -310 {lab=XCOPY}
N 1040 -330 1040 -280 {lab=VBCREF}
N 1080 -280 1100 -280 {lab=VDDA}
N 1100 -280 1100 -235 {lab=VDDA}
N 1080 -250 1080 -200 {lab=VBN}
N 1220 -560 1220 -470 {lab=VDDA}
N 1220 -440 1240 -440 {lab=VDDA}
N 1240 -470 1240 -440 {lab=VDDA}
N 1220 -470 1240 -470 {lab=VDDA}
N 1180 -500 1180 -440 {lab=VBPREF}
N 1220 -410 1220 -310 {lab=XCOPY}
N 1180 -330 1180 -280 {lab=VBCREF}
N 1220 -280 1240 -280 {lab=VDDA}
N 1240 -280 1240 -235 {lab=VDDA}
N 1220 -250 1220 -200 {lab=VBN}
N 800 -360 940 -360 {lab=XCOPY}
N 940 -360 1080 -360 {lab=XCOPY}
N 1080 -360 1220 -360 {lab=XCOPY}
N 800 -200 940 -200 {lab=VBN}
N 940 -200 1080 -200 {lab=VBN}
N 1080 -200 1220 -200 {lab=VBN}
N 800 -200 800 -90 {lab=VBN}
N 760 -130 760 -60 {lab=VBNC}
N 800 -60 820 -60 {lab=VSSA}
N 820 -60 820 -15 {lab=VSSA}
N 800 -30 800 90 {lab=XN}
N 760 70 760 120 {lab=VBN}
N 800 150 800 240 {lab=VSSA}
N 800 120 820 120 {lab=VSSA}
N 820 120 820 150 {lab=VSSA}
N 800 150 820 150 {lab=VSSA}
N 940 -200 940 -90 {lab=VBN}
N 900 -130 900 -60 {lab=VBNC}
N 940 -60 960 -60 {lab=VSSA}
N 960 -60 960 -15 {lab=VSSA}
N 940 -30 940 90 {lab=XN}
N 900 70 900 120 {lab=VBN}
N 940 150 940 240 {lab=VSSA}
N 940 120 960 120 {lab=VSSA}
N 960 120 960 150 {lab=VSSA}
N 940 150 960 150 {lab=VSSA}
N 1080 -200 1080 -90 {lab=VBN}
N 1040 -130 1040 -60 {lab=VBNC}
N 1080 -60 1100 -60 {lab=VSSA}
N 1100 -60 1100 -15 {lab=VSSA}
N 1080 -30 1080 90 {lab=XN}
N 1040 70 1040 120 {lab=VBN}
N 1080 150 1080 240 {lab=VSSA}
N 1080 120 1100 120 {lab=VSSA}
N 1100 120 1100 150 {lab=VSSA}
N 1080 150 1100 150 {lab=VSSA}
N 1220 -200 1220 -90 {lab=VBN}
N 1180 -130 1180 -60 {lab=VBNC}
N 1220 -60 1240 -60 {lab=VSSA}
N 1240 -60 1240 -15 {lab=VSSA}
N 1220 -30 1220 90 {lab=XN}
N 1180 70 1180 120 {lab=VBN}
N 1220 150 1220 240 {lab=VSSA}
N 1220 120 1240 120 {lab=VSSA}
N 1240 120 1240 150 {lab=VSSA}
N 1220 150 1240 150 {lab=VSSA}
N 760 -130 1280 -130 {lab=VBNC}
N 800 30 940 30 {lab=XN}
N 940 30 1080 30 {lab=XN}
N 1080 30 1220 30 {lab=XN}
N 720 -200 800 -200 {lab=VBN}
N 720 -200 720 70 {lab=VBN}
N 720 70 1180 70 {lab=VBN}
N 1680 -560 1680 -470 {lab=VDDA}
N 1680 -440 1700 -440 {lab=VDDA}
N 1700 -470 1700 -440 {lab=VDDA}
N 1680 -470 1700 -470 {lab=VDDA}
N 1680 -410 1680 -310 {lab=XB}
N 1680 -280 1700 -280 {lab=VDDA}
N 1700 -280 1700 -235 {lab=VDDA}
N 1640 -440 1640 -280 {lab=VBCREF}
N 1640 -280 1640 -230 {lab=VBCREF}
N 1640 -230 1680 -230 {lab=VBCREF}
N 1680 -250 1680 90 {lab=VBCREF}
N 1680 150 1680 240 {lab=VSSA}
N 1660 120 1680 120 {lab=VSSA}
N 1660 120 1660 150 {lab=VSSA}
N 1660 150 1680 150 {lab=VSSA}
N 2040 -560 2040 -470 {lab=VDDA}
N 2000 -500 2000 -440 {lab=VBPREF}
N 2040 -440 2060 -440 {lab=VDDA}
N 2060 -470 2060 -440 {lab=VDDA}
N 2040 -470 2060 -470 {lab=VDDA}
N 2040 -410 2040 -70 {lab=VBNC}
N 2040 -200 2340 -200 {lab=VBNC}
N 2040 -10 2040 90 {lab=XY}
N 2000 70 2000 120 {lab=XY}
N 2000 70 2040 70 {lab=XY}
N 1720 120 2000 120 {lab=XY}
N 2040 150 2040 240 {lab=VSSA}
N 2040 120 2060 120 {lab=VSSA}
N 2060 120 2060 150 {lab=VSSA}
N 2040 150 2060 150 {lab=VSSA}
C {devices/iopin.sym} -260 -560 0 1 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -260 240 0 1 {name=p_VSSA lab=VSSA}
C {devices/ipin.sym} -260 -500 0 0 {name=p_VBPREF lab=VBPREF}
C {devices/iopin.sym} -260 -200 0 1 {name=p_RSET lab=RSET}
C {devices/opin.sym} 2340 -120 0 0 {name=p_VBN lab=VBN}
C {devices/opin.sym} 2340 -200 0 0 {name=p_VBNC lab=VBNC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -440 0 0 {name=MREF1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -280 0 0 {name=MREFC1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -440 0 0 {name=MREF2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -280 0 0 {name=MREFC2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -440 0 0 {name=MREF3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -280 0 0 {name=MREFC3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -440 0 0 {name=MREF4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -280 0 0 {name=MREFC4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -440 0 0 {name=MCOPY1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -280 0 0 {name=MCOPYC1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -440 0 0 {name=MCOPY2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -280 0 0 {name=MCOPYC2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -440 0 0 {name=MCOPY3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -280 0 0 {name=MCOPYC3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -440 0 0 {name=MCOPY4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -280 0 0 {name=MCOPYC4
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
C {sky130_fd_pr/nfet_01v8.sym} 780 -60 0 0 {name=MNC1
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
C {sky130_fd_pr/nfet_01v8.sym} 780 120 0 0 {name=MND1
W=16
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
C {sky130_fd_pr/nfet_01v8.sym} 920 -60 0 0 {name=MNC2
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
C {sky130_fd_pr/nfet_01v8.sym} 920 120 0 0 {name=MND2
W=16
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
C {sky130_fd_pr/nfet_01v8.sym} 1060 -60 0 0 {name=MNC3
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
C {sky130_fd_pr/nfet_01v8.sym} 1060 120 0 0 {name=MND3
W=16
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 -60 0 0 {name=MNC4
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=MND4
W=16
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 -440 0 0 {name=MPT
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 -280 0 0 {name=MPC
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
C {sky130_fd_pr/nfet_01v8.sym} 1700 120 0 1 {name=MNS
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 -440 0 0 {name=MBP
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
C {sky130_fd_pr/res_high_po.sym} 2040 -40 0 0 {name=RN
W=0.35
L=65
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2020 120 0 0 {name=MNY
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
C {devices/lab_wire.sym} 1540 -330 0 0 {name=l1 sig_type=std_logic lab=VBCREF}
C {devices/lab_pin.sym} 20 -235 0 1 {name=l2 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 160 -235 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 300 -235 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 440 -235 0 1 {name=l5 sig_type=std_logic lab=VDDA}
C {devices/lab_wire.sym} 70 -360 0 0 {name=l6 sig_type=std_logic lab=XREF}
C {devices/lab_pin.sym} 820 -235 0 1 {name=l7 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 960 -235 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1100 -235 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1240 -235 0 1 {name=l10 sig_type=std_logic lab=VDDA}
C {devices/lab_wire.sym} 870 -360 0 0 {name=l11 sig_type=std_logic lab=XCOPY}
C {devices/lab_wire.sym} 870 -200 0 0 {name=l12 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 -15 0 1 {name=l13 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 960 -15 0 1 {name=l14 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1100 -15 0 1 {name=l15 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1240 -15 0 1 {name=l16 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1280 -130 0 1 {name=l17 sig_type=std_logic lab=VBNC}
C {devices/lab_wire.sym} 870 30 0 0 {name=l18 sig_type=std_logic lab=XN}
C {devices/lab_wire.sym} 1680 -360 0 0 {name=l19 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1700 -235 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2020 -40 0 0 {name=l21 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 2040 50 0 0 {name=l22 sig_type=std_logic lab=XY}
