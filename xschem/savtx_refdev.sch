v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gen_bias_cells.py} -300 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=VBPREF}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=RSET}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VBN}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=VBNC}
T {REFERENCE} 0 -90 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MREF1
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_MREF1_S lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MREF1_G lab=VBPREF}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_MREF1_D lab=XREF}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_MREF1_B lab=VDDA}
T {10 uA; L = 10 against the mismatch with the copy} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MREF2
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
C {devices/lab_pin.sym} 280 -30 0 1 {name=l_MREF2_S lab=VDDA}
C {devices/lab_pin.sym} 240 0 0 0 {name=l_MREF2_G lab=VBPREF}
C {devices/lab_pin.sym} 280 30 0 1 {name=l_MREF2_D lab=XREF}
C {devices/lab_pin.sym} 280 0 0 1 {name=l_MREF2_B lab=VDDA}
T {as MREF1} 220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MREF3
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
C {devices/lab_pin.sym} 540 -30 0 1 {name=l_MREF3_S lab=VDDA}
C {devices/lab_pin.sym} 500 0 0 0 {name=l_MREF3_G lab=VBPREF}
C {devices/lab_pin.sym} 540 30 0 1 {name=l_MREF3_D lab=XREF}
C {devices/lab_pin.sym} 540 0 0 1 {name=l_MREF3_B lab=VDDA}
T {as MREF1} 480 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MREF4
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
C {devices/lab_pin.sym} 800 -30 0 1 {name=l_MREF4_S lab=VDDA}
C {devices/lab_pin.sym} 760 0 0 0 {name=l_MREF4_G lab=VBPREF}
C {devices/lab_pin.sym} 800 30 0 1 {name=l_MREF4_D lab=XREF}
C {devices/lab_pin.sym} 800 0 0 1 {name=l_MREF4_B lab=VDDA}
T {as MREF1} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MREFC1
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
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l_MREFC1_S lab=XREF}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l_MREFC1_G lab=VBCREF}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l_MREFC1_D lab=RSET}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l_MREFC1_B lab=VDDA}
T {unit cascode} 1000 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MREFC2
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
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l_MREFC2_S lab=XREF}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l_MREFC2_G lab=VBCREF}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l_MREFC2_D lab=RSET}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l_MREFC2_B lab=VDDA}
T {as MREFC1} 1260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 0 0 0 {name=MREFC3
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
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l_MREFC3_S lab=XREF}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l_MREFC3_G lab=VBCREF}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l_MREFC3_D lab=RSET}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l_MREFC3_B lab=VDDA}
T {as MREFC1} 1520 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 0 0 0 {name=MREFC4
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
C {devices/lab_pin.sym} 1840 -30 0 1 {name=l_MREFC4_S lab=XREF}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l_MREFC4_G lab=VBCREF}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l_MREFC4_D lab=RSET}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l_MREFC4_B lab=VDDA}
T {as MREFC1} 1780 50 0 0 0.2 0.2 {}
T {COPY} 0 140 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 230 0 0 {name=MCOPY1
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
C {devices/lab_pin.sym} 20 200 0 1 {name=l_MCOPY1_S lab=VDDA}
C {devices/lab_pin.sym} -20 230 0 0 {name=l_MCOPY1_G lab=VBPREF}
C {devices/lab_pin.sym} 20 260 0 1 {name=l_MCOPY1_D lab=XCOPY}
C {devices/lab_pin.sym} 20 230 0 1 {name=l_MCOPY1_B lab=VDDA}
T {as MREF1, copy into the shared diode} -40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 230 0 0 {name=MCOPY2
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
C {devices/lab_pin.sym} 280 200 0 1 {name=l_MCOPY2_S lab=VDDA}
C {devices/lab_pin.sym} 240 230 0 0 {name=l_MCOPY2_G lab=VBPREF}
C {devices/lab_pin.sym} 280 260 0 1 {name=l_MCOPY2_D lab=XCOPY}
C {devices/lab_pin.sym} 280 230 0 1 {name=l_MCOPY2_B lab=VDDA}
T {as MCOPY1} 220 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 230 0 0 {name=MCOPY3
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
C {devices/lab_pin.sym} 540 200 0 1 {name=l_MCOPY3_S lab=VDDA}
C {devices/lab_pin.sym} 500 230 0 0 {name=l_MCOPY3_G lab=VBPREF}
C {devices/lab_pin.sym} 540 260 0 1 {name=l_MCOPY3_D lab=XCOPY}
C {devices/lab_pin.sym} 540 230 0 1 {name=l_MCOPY3_B lab=VDDA}
T {as MCOPY1} 480 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 230 0 0 {name=MCOPY4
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
C {devices/lab_pin.sym} 800 200 0 1 {name=l_MCOPY4_S lab=VDDA}
C {devices/lab_pin.sym} 760 230 0 0 {name=l_MCOPY4_G lab=VBPREF}
C {devices/lab_pin.sym} 800 260 0 1 {name=l_MCOPY4_D lab=XCOPY}
C {devices/lab_pin.sym} 800 230 0 1 {name=l_MCOPY4_B lab=VDDA}
T {as MCOPY1} 740 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 230 0 0 {name=MCOPYC1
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
C {devices/lab_pin.sym} 1060 200 0 1 {name=l_MCOPYC1_S lab=XCOPY}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l_MCOPYC1_G lab=VBCREF}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l_MCOPYC1_D lab=VBN}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l_MCOPYC1_B lab=VDDA}
T {as MREFC1} 1000 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 230 0 0 {name=MCOPYC2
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
C {devices/lab_pin.sym} 1320 200 0 1 {name=l_MCOPYC2_S lab=XCOPY}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l_MCOPYC2_G lab=VBCREF}
C {devices/lab_pin.sym} 1320 260 0 1 {name=l_MCOPYC2_D lab=VBN}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l_MCOPYC2_B lab=VDDA}
T {as MCOPYC1} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 230 0 0 {name=MCOPYC3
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
C {devices/lab_pin.sym} 1580 200 0 1 {name=l_MCOPYC3_S lab=XCOPY}
C {devices/lab_pin.sym} 1540 230 0 0 {name=l_MCOPYC3_G lab=VBCREF}
C {devices/lab_pin.sym} 1580 260 0 1 {name=l_MCOPYC3_D lab=VBN}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l_MCOPYC3_B lab=VDDA}
T {as MCOPYC1} 1520 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 230 0 0 {name=MCOPYC4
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
C {devices/lab_pin.sym} 1840 200 0 1 {name=l_MCOPYC4_S lab=XCOPY}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l_MCOPYC4_G lab=VBCREF}
C {devices/lab_pin.sym} 1840 260 0 1 {name=l_MCOPYC4_D lab=VBN}
C {devices/lab_pin.sym} 1840 230 0 1 {name=l_MCOPYC4_B lab=VDDA}
T {as MCOPYC1} 1780 280 0 0 0.2 0.2 {}
T {SHARED DIODE} 0 370 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=MNC1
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
C {devices/lab_pin.sym} 20 430 0 1 {name=l_MNC1_D lab=VBN}
C {devices/lab_pin.sym} -20 460 0 0 {name=l_MNC1_G lab=VBNC}
C {devices/lab_pin.sym} 20 490 0 1 {name=l_MNC1_S lab=XN}
C {devices/lab_pin.sym} 20 460 0 1 {name=l_MNC1_B lab=VSSA}
T {cascode, as in a row} -40 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 460 0 0 {name=MNC2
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
C {devices/lab_pin.sym} 280 430 0 1 {name=l_MNC2_D lab=VBN}
C {devices/lab_pin.sym} 240 460 0 0 {name=l_MNC2_G lab=VBNC}
C {devices/lab_pin.sym} 280 490 0 1 {name=l_MNC2_S lab=XN}
C {devices/lab_pin.sym} 280 460 0 1 {name=l_MNC2_B lab=VSSA}
T {as MNC1} 220 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 460 0 0 {name=MNC3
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
C {devices/lab_pin.sym} 540 430 0 1 {name=l_MNC3_D lab=VBN}
C {devices/lab_pin.sym} 500 460 0 0 {name=l_MNC3_G lab=VBNC}
C {devices/lab_pin.sym} 540 490 0 1 {name=l_MNC3_S lab=XN}
C {devices/lab_pin.sym} 540 460 0 1 {name=l_MNC3_B lab=VSSA}
T {as MNC1} 480 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 460 0 0 {name=MNC4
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
C {devices/lab_pin.sym} 800 430 0 1 {name=l_MNC4_D lab=VBN}
C {devices/lab_pin.sym} 760 460 0 0 {name=l_MNC4_G lab=VBNC}
C {devices/lab_pin.sym} 800 490 0 1 {name=l_MNC4_S lab=XN}
C {devices/lab_pin.sym} 800 460 0 1 {name=l_MNC4_B lab=VSSA}
T {as MNC1} 740 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 460 0 0 {name=MND1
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
C {devices/lab_pin.sym} 1060 430 0 1 {name=l_MND1_D lab=XN}
C {devices/lab_pin.sym} 1020 460 0 0 {name=l_MND1_G lab=VBN}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l_MND1_S lab=VSSA}
C {devices/lab_pin.sym} 1060 460 0 1 {name=l_MND1_B lab=VSSA}
T {row device, 10 uA, 4 of them as in a row} 1000 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 460 0 0 {name=MND2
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
C {devices/lab_pin.sym} 1320 430 0 1 {name=l_MND2_D lab=XN}
C {devices/lab_pin.sym} 1280 460 0 0 {name=l_MND2_G lab=VBN}
C {devices/lab_pin.sym} 1320 490 0 1 {name=l_MND2_S lab=VSSA}
C {devices/lab_pin.sym} 1320 460 0 1 {name=l_MND2_B lab=VSSA}
T {as MND1} 1260 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 460 0 0 {name=MND3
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
C {devices/lab_pin.sym} 1580 430 0 1 {name=l_MND3_D lab=XN}
C {devices/lab_pin.sym} 1540 460 0 0 {name=l_MND3_G lab=VBN}
C {devices/lab_pin.sym} 1580 490 0 1 {name=l_MND3_S lab=VSSA}
C {devices/lab_pin.sym} 1580 460 0 1 {name=l_MND3_B lab=VSSA}
T {as MND1} 1520 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 460 0 0 {name=MND4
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
C {devices/lab_pin.sym} 1840 430 0 1 {name=l_MND4_D lab=XN}
C {devices/lab_pin.sym} 1800 460 0 0 {name=l_MND4_G lab=VBN}
C {devices/lab_pin.sym} 1840 490 0 1 {name=l_MND4_S lab=VSSA}
C {devices/lab_pin.sym} 1840 460 0 1 {name=l_MND4_B lab=VSSA}
T {as MND1} 1780 510 0 0 0.2 0.2 {}
T {CASCODE BIAS} 0 600 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 690 0 0 {name=MBP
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
C {devices/lab_pin.sym} 20 660 0 1 {name=l_MBP_S lab=VDDA}
C {devices/lab_pin.sym} -20 690 0 0 {name=l_MBP_G lab=VBPREF}
C {devices/lab_pin.sym} 20 720 0 1 {name=l_MBP_D lab=VBNC}
C {devices/lab_pin.sym} 20 690 0 1 {name=l_MBP_B lab=VDDA}
T {an eighth of the reference, 5 uA} -40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 690 0 0 {name=RN
W=0.35
L=65
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 660 0 1 {name=l_RN_P lab=VBNC}
C {devices/lab_pin.sym} 260 720 0 1 {name=l_RN_M lab=XY}
C {devices/lab_pin.sym} 240 690 0 0 {name=l_RN_B lab=VSSA}
T {sets VDS of the NMOS mirror bottoms} 220 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 690 0 0 {name=MNY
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
C {devices/lab_pin.sym} 540 660 0 1 {name=l_MNY_D lab=XY}
C {devices/lab_pin.sym} 500 690 0 0 {name=l_MNY_G lab=XY}
C {devices/lab_pin.sym} 540 720 0 1 {name=l_MNY_S lab=VSSA}
C {devices/lab_pin.sym} 540 690 0 1 {name=l_MNY_B lab=VSSA}
T {half a row device, same density} 480 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 690 0 0 {name=MNS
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
C {devices/lab_pin.sym} 800 660 0 1 {name=l_MNS_D lab=VBCREF}
C {devices/lab_pin.sym} 760 690 0 0 {name=l_MNS_G lab=XY}
C {devices/lab_pin.sym} 800 720 0 1 {name=l_MNS_S lab=VSSA}
C {devices/lab_pin.sym} 800 690 0 1 {name=l_MNS_B lab=VSSA}
T {as MNY, 5 uA for the VBCREF branch} 740 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 690 0 0 {name=MPT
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
C {devices/lab_pin.sym} 1060 660 0 1 {name=l_MPT_S lab=VDDA}
C {devices/lab_pin.sym} 1020 690 0 0 {name=l_MPT_G lab=VBCREF}
C {devices/lab_pin.sym} 1060 720 0 1 {name=l_MPT_D lab=XB}
C {devices/lab_pin.sym} 1060 690 0 1 {name=l_MPT_B lab=VDDA}
T {half the triode device of a row} 1000 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 690 0 0 {name=MPC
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
C {devices/lab_pin.sym} 1320 660 0 1 {name=l_MPC_S lab=XB}
C {devices/lab_pin.sym} 1280 690 0 0 {name=l_MPC_G lab=VBCREF}
C {devices/lab_pin.sym} 1320 720 0 1 {name=l_MPC_D lab=VBCREF}
C {devices/lab_pin.sym} 1320 690 0 1 {name=l_MPC_B lab=VDDA}
T {half a cascode, same density} 1260 740 0 0 0.2 0.2 {}
