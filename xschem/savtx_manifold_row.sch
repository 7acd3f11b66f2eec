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
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=VBN}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=VBNC}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VBP}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=VBC}
T {REPLICA} 0 -90 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MS1A
W=4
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_MS1A_S lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MS1A_G lab=VBP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_MS1A_D lab=XS1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_MS1A_B lab=VDDA}
T {one finger of a unit source, a device of its own as the array extracts} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MS1B
W=4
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
C {devices/lab_pin.sym} 280 -30 0 1 {name=l_MS1B_S lab=VDDA}
C {devices/lab_pin.sym} 240 0 0 0 {name=l_MS1B_G lab=VBP}
C {devices/lab_pin.sym} 280 30 0 1 {name=l_MS1B_D lab=XS1}
C {devices/lab_pin.sym} 280 0 0 1 {name=l_MS1B_B lab=VDDA}
T {as MS1A} 220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MS1C
W=4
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
C {devices/lab_pin.sym} 540 -30 0 1 {name=l_MS1C_S lab=VDDA}
C {devices/lab_pin.sym} 500 0 0 0 {name=l_MS1C_G lab=VBP}
C {devices/lab_pin.sym} 540 30 0 1 {name=l_MS1C_D lab=XS1}
C {devices/lab_pin.sym} 540 0 0 1 {name=l_MS1C_B lab=VDDA}
T {as MS1A} 480 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MS1D
W=4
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
C {devices/lab_pin.sym} 800 -30 0 1 {name=l_MS1D_S lab=VDDA}
C {devices/lab_pin.sym} 760 0 0 0 {name=l_MS1D_G lab=VBP}
C {devices/lab_pin.sym} 800 30 0 1 {name=l_MS1D_D lab=XS1}
C {devices/lab_pin.sym} 800 0 0 1 {name=l_MS1D_B lab=VDDA}
T {as MS1A} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MS2A
W=4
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
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l_MS2A_S lab=VDDA}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l_MS2A_G lab=VBP}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l_MS2A_D lab=XS2}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l_MS2A_B lab=VDDA}
T {as MS1A} 1000 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MS2B
W=4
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
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l_MS2B_S lab=VDDA}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l_MS2B_G lab=VBP}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l_MS2B_D lab=XS2}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l_MS2B_B lab=VDDA}
T {as MS1A} 1260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 0 0 0 {name=MS2C
W=4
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
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l_MS2C_S lab=VDDA}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l_MS2C_G lab=VBP}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l_MS2C_D lab=XS2}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l_MS2C_B lab=VDDA}
T {as MS1A} 1520 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 0 0 0 {name=MS2D
W=4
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
C {devices/lab_pin.sym} 1840 -30 0 1 {name=l_MS2D_S lab=VDDA}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l_MS2D_G lab=VBP}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l_MS2D_D lab=XS2}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l_MS2D_B lab=VDDA}
T {as MS1A} 1780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 0 0 0 {name=MS3A
W=4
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
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l_MS3A_S lab=VDDA}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l_MS3A_G lab=VBP}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l_MS3A_D lab=XS3}
C {devices/lab_pin.sym} 2100 0 0 1 {name=l_MS3A_B lab=VDDA}
T {as MS1A} 2040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 0 0 0 {name=MS3B
W=4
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
C {devices/lab_pin.sym} 2360 -30 0 1 {name=l_MS3B_S lab=VDDA}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l_MS3B_G lab=VBP}
C {devices/lab_pin.sym} 2360 30 0 1 {name=l_MS3B_D lab=XS3}
C {devices/lab_pin.sym} 2360 0 0 1 {name=l_MS3B_B lab=VDDA}
T {as MS1A} 2300 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 0 0 0 {name=MS3C
W=4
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
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l_MS3C_S lab=VDDA}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l_MS3C_G lab=VBP}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l_MS3C_D lab=XS3}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l_MS3C_B lab=VDDA}
T {as MS1A} 2560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2860 0 0 0 {name=MS3D
W=4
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
C {devices/lab_pin.sym} 2880 -30 0 1 {name=l_MS3D_S lab=VDDA}
C {devices/lab_pin.sym} 2840 0 0 0 {name=l_MS3D_G lab=VBP}
C {devices/lab_pin.sym} 2880 30 0 1 {name=l_MS3D_D lab=XS3}
C {devices/lab_pin.sym} 2880 0 0 1 {name=l_MS3D_B lab=VDDA}
T {as MS1A} 2820 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 0 0 0 {name=MS4A
W=4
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
C {devices/lab_pin.sym} 3140 -30 0 1 {name=l_MS4A_S lab=VDDA}
C {devices/lab_pin.sym} 3100 0 0 0 {name=l_MS4A_G lab=VBP}
C {devices/lab_pin.sym} 3140 30 0 1 {name=l_MS4A_D lab=XS4}
C {devices/lab_pin.sym} 3140 0 0 1 {name=l_MS4A_B lab=VDDA}
T {as MS1A} 3080 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3380 0 0 0 {name=MS4B
W=4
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
C {devices/lab_pin.sym} 3400 -30 0 1 {name=l_MS4B_S lab=VDDA}
C {devices/lab_pin.sym} 3360 0 0 0 {name=l_MS4B_G lab=VBP}
C {devices/lab_pin.sym} 3400 30 0 1 {name=l_MS4B_D lab=XS4}
C {devices/lab_pin.sym} 3400 0 0 1 {name=l_MS4B_B lab=VDDA}
T {as MS1A} 3340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3640 0 0 0 {name=MS4C
W=4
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
C {devices/lab_pin.sym} 3660 -30 0 1 {name=l_MS4C_S lab=VDDA}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l_MS4C_G lab=VBP}
C {devices/lab_pin.sym} 3660 30 0 1 {name=l_MS4C_D lab=XS4}
C {devices/lab_pin.sym} 3660 0 0 1 {name=l_MS4C_B lab=VDDA}
T {as MS1A} 3600 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 0 0 0 {name=MS4D
W=4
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
C {devices/lab_pin.sym} 3920 -30 0 1 {name=l_MS4D_S lab=VDDA}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l_MS4D_G lab=VBP}
C {devices/lab_pin.sym} 3920 30 0 1 {name=l_MS4D_D lab=XS4}
C {devices/lab_pin.sym} 3920 0 0 1 {name=l_MS4D_B lab=VDDA}
T {as MS1A} 3860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4160 0 0 0 {name=MC1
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
C {devices/lab_pin.sym} 4180 -30 0 1 {name=l_MC1_S lab=XS1}
C {devices/lab_pin.sym} 4140 0 0 0 {name=l_MC1_G lab=VBC}
C {devices/lab_pin.sym} 4180 30 0 1 {name=l_MC1_D lab=VBP}
C {devices/lab_pin.sym} 4180 0 0 1 {name=l_MC1_B lab=VDDA}
T {unit cascode} 4120 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4420 0 0 0 {name=MC2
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
C {devices/lab_pin.sym} 4440 -30 0 1 {name=l_MC2_S lab=XS2}
C {devices/lab_pin.sym} 4400 0 0 0 {name=l_MC2_G lab=VBC}
C {devices/lab_pin.sym} 4440 30 0 1 {name=l_MC2_D lab=VBP}
C {devices/lab_pin.sym} 4440 0 0 1 {name=l_MC2_B lab=VDDA}
T {as MC1} 4380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4680 0 0 0 {name=MC3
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
C {devices/lab_pin.sym} 4700 -30 0 1 {name=l_MC3_S lab=XS3}
C {devices/lab_pin.sym} 4660 0 0 0 {name=l_MC3_G lab=VBC}
C {devices/lab_pin.sym} 4700 30 0 1 {name=l_MC3_D lab=VBP}
C {devices/lab_pin.sym} 4700 0 0 1 {name=l_MC3_B lab=VDDA}
T {as MC1} 4640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4940 0 0 0 {name=MC4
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
C {devices/lab_pin.sym} 4960 -30 0 1 {name=l_MC4_S lab=XS4}
C {devices/lab_pin.sym} 4920 0 0 0 {name=l_MC4_G lab=VBC}
C {devices/lab_pin.sym} 4960 30 0 1 {name=l_MC4_D lab=VBP}
C {devices/lab_pin.sym} 4960 0 0 1 {name=l_MC4_B lab=VDDA}
T {as MC1} 4900 50 0 0 0.2 0.2 {}
T {NMOS MIRROR} 0 140 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 230 0 0 {name=MNC1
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
C {devices/lab_pin.sym} 20 200 0 1 {name=l_MNC1_D lab=VBP}
C {devices/lab_pin.sym} -20 230 0 0 {name=l_MNC1_G lab=VBNC}
C {devices/lab_pin.sym} 20 260 0 1 {name=l_MNC1_S lab=XN}
C {devices/lab_pin.sym} 20 230 0 1 {name=l_MNC1_B lab=VSSA}
T {cascode, as in the shared diode} -40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 230 0 0 {name=MNC2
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
C {devices/lab_pin.sym} 280 200 0 1 {name=l_MNC2_D lab=VBP}
C {devices/lab_pin.sym} 240 230 0 0 {name=l_MNC2_G lab=VBNC}
C {devices/lab_pin.sym} 280 260 0 1 {name=l_MNC2_S lab=XN}
C {devices/lab_pin.sym} 280 230 0 1 {name=l_MNC2_B lab=VSSA}
T {as MNC1} 220 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 230 0 0 {name=MNC3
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
C {devices/lab_pin.sym} 540 200 0 1 {name=l_MNC3_D lab=VBP}
C {devices/lab_pin.sym} 500 230 0 0 {name=l_MNC3_G lab=VBNC}
C {devices/lab_pin.sym} 540 260 0 1 {name=l_MNC3_S lab=XN}
C {devices/lab_pin.sym} 540 230 0 1 {name=l_MNC3_B lab=VSSA}
T {as MNC1} 480 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 230 0 0 {name=MNC4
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
C {devices/lab_pin.sym} 800 200 0 1 {name=l_MNC4_D lab=VBP}
C {devices/lab_pin.sym} 760 230 0 0 {name=l_MNC4_G lab=VBNC}
C {devices/lab_pin.sym} 800 260 0 1 {name=l_MNC4_S lab=XN}
C {devices/lab_pin.sym} 800 230 0 1 {name=l_MNC4_B lab=VSSA}
T {as MNC1} 740 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 230 0 0 {name=MND1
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
C {devices/lab_pin.sym} 1060 200 0 1 {name=l_MND1_D lab=XN}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l_MND1_G lab=VBN}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l_MND1_S lab=VSSA}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l_MND1_B lab=VSSA}
T {row device, 10 uA; 64 um2 each against row-to-row mismatch} 1000 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 230 0 0 {name=MND2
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
C {devices/lab_pin.sym} 1320 200 0 1 {name=l_MND2_D lab=XN}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l_MND2_G lab=VBN}
C {devices/lab_pin.sym} 1320 260 0 1 {name=l_MND2_S lab=VSSA}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l_MND2_B lab=VSSA}
T {as MND1} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 230 0 0 {name=MND3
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
C {devices/lab_pin.sym} 1580 200 0 1 {name=l_MND3_D lab=XN}
C {devices/lab_pin.sym} 1540 230 0 0 {name=l_MND3_G lab=VBN}
C {devices/lab_pin.sym} 1580 260 0 1 {name=l_MND3_S lab=VSSA}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l_MND3_B lab=VSSA}
T {as MND1} 1520 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 230 0 0 {name=MND4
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
C {devices/lab_pin.sym} 1840 200 0 1 {name=l_MND4_D lab=XN}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l_MND4_G lab=VBN}
C {devices/lab_pin.sym} 1840 260 0 1 {name=l_MND4_S lab=VSSA}
C {devices/lab_pin.sym} 1840 230 0 1 {name=l_MND4_B lab=VSSA}
T {as MND1} 1780 280 0 0 0.2 0.2 {}
T {CASCODE BIAS} 0 370 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 460 0 0 {name=MPT
W=3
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
C {devices/lab_pin.sym} 20 430 0 1 {name=l_MPT_S lab=VDDA}
C {devices/lab_pin.sym} -20 460 0 0 {name=l_MPT_G lab=VBC}
C {devices/lab_pin.sym} 20 490 0 1 {name=l_MPT_D lab=XB}
C {devices/lab_pin.sym} 20 460 0 1 {name=l_MPT_B lab=VDDA}
T {triode, sets VSD of the unit sources} -40 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 460 0 0 {name=MPC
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
C {devices/lab_pin.sym} 280 430 0 1 {name=l_MPC_S lab=XB}
C {devices/lab_pin.sym} 240 460 0 0 {name=l_MPC_G lab=VBC}
C {devices/lab_pin.sym} 280 490 0 1 {name=l_MPC_D lab=VBC}
C {devices/lab_pin.sym} 280 460 0 1 {name=l_MPC_B lab=VDDA}
T {unit cascode replica} 220 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 460 0 0 {name=MNB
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
C {devices/lab_pin.sym} 540 430 0 1 {name=l_MNB_D lab=VBC}
C {devices/lab_pin.sym} 500 460 0 0 {name=l_MNB_G lab=VBN}
C {devices/lab_pin.sym} 540 490 0 1 {name=l_MNB_S lab=VSSA}
C {devices/lab_pin.sym} 540 460 0 1 {name=l_MNB_B lab=VSSA}
T {row device, no cascode: VBC is near 0.33 V at ss_cold} 480 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 460 0 0 {name=CBP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 430 0 1 {name=l_CBP_c0 lab=VBP}
C {devices/lab_pin.sym} 780 490 0 1 {name=l_CBP_c1 lab=VDDA}
T {VBP rides on VDDA} 740 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 460 0 0 {name=CBC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 430 0 1 {name=l_CBC_c0 lab=VBC}
C {devices/lab_pin.sym} 1040 490 0 1 {name=l_CBC_c1 lab=VDDA}
T {VBC rides on VDDA} 1000 510 0 0 0.2 0.2 {}
