v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PULL-UP BIAS} -60 -600 0 0 0.45 0.45 {}
T {wide, so MPU sits
near weak inversion
and its boost is steep} -100 -410 0 1 0.2 0.2 {}
T {half a row cascode} 100 10 0 0 0.2 0.2 {}
T {half a row device,
5 uA} 100 190 0 0 0.2 0.2 {}
T {15 uA into the
replica and the
shifter} 440 -410 0 0 0.2 0.2 {}
T {biases VPU at VPD,
slow against a step} 830 -400 0 0 0.2 0.2 {}
T {40 uA at rest} 1060 -330 0 0 0.2 0.2 {}
T {a droop of VSWH
pulls VPU down, so
MPU sources more} 740 -270 0 0 0.2 0.2 {}
T {LEVEL} 420 -600 0 0 0.45 0.45 {}
T {switch replica at 5x
its density, VSWH sits
0.2 V over S} 440 30 0 0 0.2 0.2 {}
T {shifter, lower density
than MF, lifts VSWH
about 30 mV above XA} 700 -130 0 0 0.2 0.2 {}
T {3.4 uA for the
shifter} 460 260 0 0 0.2 0.2 {}
T {holds VG through
the step} 815 245 0 0 0.2 0.2 {}
T {PULL-UP AND FOLLOWER} 760 -600 0 0 0.45 0.45 {}
T {wide, near weak
inversion, so it lets
go fast when VSWH
droops} 1060 70 0 0 0.2 0.2 {}
T {holds VSWH through
a full-scale step} 1410 70 0 0 0.2 0.2 {}
N -360 -480 1290 -480 {lab=VDDA}
N -360 340 1290 340 {lab=VSSA}
N 0 -480 0 -410 {lab=VDDA}
N -20 -380 0 -380 {lab=VDDA}
N -20 -410 -20 -380 {lab=VDDA}
N -20 -410 0 -410 {lab=VDDA}
N 40 -380 40 -330 {lab=VPD}
N 0 -330 40 -330 {lab=VPD}
N -360 40 -40 40 {lab=VBNC}
N -360 220 -40 220 {lab=VBN}
N 0 -350 0 10 {lab=VPD}
N 0 70 0 190 {lab=XN}
N 0 250 0 340 {lab=VSSA}
N 0 40 20 40 {lab=VSSA}
N 20 40 20 340 {lab=VSSA}
N 0 220 20 220 {lab=VSSA}
N 40 -380 300 -380 {lab=VPD}
N 340 -480 340 -410 {lab=VDDA}
N 340 -380 360 -380 {lab=VDDA}
N 360 -410 360 -380 {lab=VDDA}
N 340 -410 360 -410 {lab=VDDA}
N 720 -420 720 -400 {lab=VPD}
N 680 -420 720 -420 {lab=VPD}
N 960 -480 960 -330 {lab=VDDA}
N 960 -300 980 -300 {lab=VDDA}
N 980 -330 980 -300 {lab=VDDA}
N 960 -330 980 -330 {lab=VDDA}
N 720 -340 720 -300 {lab=VPU}
N 720 -300 920 -300 {lab=VPU}
N 840 -300 840 -230 {lab=VPU}
N 840 -170 840 -140 {lab=VSWH}
N 840 -140 960 -140 {lab=VSWH}
N 340 -350 340 30 {lab=XA}
N 340 60 360 60 {lab=XA}
N 360 30 360 60 {lab=XA}
N 340 30 360 30 {lab=XA}
N 280 60 300 60 {lab=VSSA}
N 280 60 280 340 {lab=VSSA}
N 340 90 340 340 {lab=VSSA}
N 340 -200 600 -200 {lab=XA}
N 600 -200 600 -130 {lab=XA}
N 600 -100 620 -100 {lab=XA}
N 620 -130 620 -100 {lab=XA}
N 600 -130 620 -130 {lab=XA}
N 560 -100 560 -50 {lab=VG}
N 560 -50 600 -50 {lab=VG}
N 600 -70 600 190 {lab=VG}
N 600 250 600 340 {lab=VSSA}
N 600 220 620 220 {lab=VSSA}
N 620 220 620 250 {lab=VSSA}
N 600 250 620 250 {lab=VSSA}
N 800 100 800 170 {lab=VG}
N 800 230 800 340 {lab=VSSA}
N 600 100 920 100 {lab=VG}
N 960 -270 960 70 {lab=VSWH}
N 960 100 980 100 {lab=VSWH}
N 980 70 980 100 {lab=VSWH}
N 960 70 980 70 {lab=VSWH}
N 960 130 960 340 {lab=VSSA}
N 960 -20 1290 -20 {lab=VSWH}
N 1290 -20 1290 70 {lab=VSWH}
N 1290 130 1290 340 {lab=VSSA}
N 1290 -20 1420 -20 {lab=VSWH}
C {devices/iopin.sym} -360 -480 0 1 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -360 340 0 1 {name=p_VSSA lab=VSSA}
C {devices/ipin.sym} -360 220 0 0 {name=p_VBN lab=VBN}
C {devices/ipin.sym} -360 40 0 0 {name=p_VBNC lab=VBNC}
C {devices/opin.sym} 1420 -20 0 0 {name=p_VSWH lab=VSWH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 -380 0 1 {name=MPD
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -20 40 0 0 {name=MNC
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} -20 220 0 0 {name=MND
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -380 0 0 {name=MPA
W=24
L=1
nf=3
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
C {sky130_fd_pr/res_high_po.sym} 720 -370 0 0 {name=RPU
W=0.35
L=110
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 -300 0 0 {name=MPU
W=64
L=1
nf=8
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -200 2 0 {name=CPU model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 60 0 0 {name=MR
W=0.42
L=0.35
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -100 0 0 {name=MW
W=20
L=0.35
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 580 220 0 0 {name=MNW
W=6.4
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=CG model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 100 0 0 {name=MF
W=80
L=0.35
nf=8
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1290 100 0 0 {name=CSW model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_wire.sym} 0 -150 0 0 {name=l1 sig_type=std_logic lab=VPD}
C {devices/lab_wire.sym} 0 130 0 0 {name=l2 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 680 -420 0 0 {name=l3 sig_type=std_logic lab=VPD}
C {devices/lab_pin.sym} 700 -370 0 0 {name=l4 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 840 -300 0 0 {name=l5 sig_type=std_logic lab=VPU}
C {devices/lab_wire.sym} 340 -250 0 0 {name=l6 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 560 220 0 0 {name=l7 sig_type=std_logic lab=VBN}
C {devices/lab_wire.sym} 600 20 0 0 {name=l8 sig_type=std_logic lab=VG}
C {devices/ipin.sym} -360 420 0 0 {name=p_PDB lab=PDB}
T {POWER-DOWN} -60 480 0 0 0.45 0.45 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 620 0 0 {name=MPDG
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
model=pfet_01v8
spiceprefix=X
}
N 120 590 120 570 {lab=VDDA}
C {devices/lab_pin.sym} 120 570 0 1 {name=l901 sig_type=std_logic lab=VDDA}
N 80 620 60 620 {lab=PDB}
C {devices/lab_pin.sym} 60 620 0 0 {name=l902 sig_type=std_logic lab=PDB}
N 120 650 120 670 {lab=VPD}
C {devices/lab_pin.sym} 120 670 0 1 {name=l903 sig_type=std_logic lab=VPD}
N 120 620 160 620 {lab=VDDA}
C {devices/lab_pin.sym} 160 620 0 1 {name=l904 sig_type=std_logic lab=VDDA}
T {VPD to VDDA: MPA off, and
MPU through RPU; without it
MPU leaks about 1 uA} 300 600 0 0 0.2 0.2 {}
