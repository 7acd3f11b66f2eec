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
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VSWH}
T {PULL-UP} 0 -90 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MND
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_MND_D lab=XN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MND_G lab=VBN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_MND_S lab=VSSA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_MND_B lab=VSSA}
T {half a row device, 5 uA} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MNC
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
C {devices/lab_pin.sym} 280 -30 0 1 {name=l_MNC_D lab=VPD}
C {devices/lab_pin.sym} 240 0 0 0 {name=l_MNC_G lab=VBNC}
C {devices/lab_pin.sym} 280 30 0 1 {name=l_MNC_S lab=XN}
C {devices/lab_pin.sym} 280 0 0 1 {name=l_MNC_B lab=VSSA}
T {half a row cascode} 220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MPD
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
C {devices/lab_pin.sym} 540 -30 0 1 {name=l_MPD_S lab=VDDA}
C {devices/lab_pin.sym} 500 0 0 0 {name=l_MPD_G lab=VPD}
C {devices/lab_pin.sym} 540 30 0 1 {name=l_MPD_D lab=VPD}
C {devices/lab_pin.sym} 540 0 0 1 {name=l_MPD_B lab=VDDA}
T {wide, so MPU sits near weak inversion and its boost is steep} 480 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MPA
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
C {devices/lab_pin.sym} 800 -30 0 1 {name=l_MPA_S lab=VDDA}
C {devices/lab_pin.sym} 760 0 0 0 {name=l_MPA_G lab=VPD}
C {devices/lab_pin.sym} 800 30 0 1 {name=l_MPA_D lab=XA}
C {devices/lab_pin.sym} 800 0 0 1 {name=l_MPA_B lab=VDDA}
T {15 uA into the replica and the shifter} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MPU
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
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l_MPU_S lab=VDDA}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l_MPU_G lab=VPU}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l_MPU_D lab=VSWH}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l_MPU_B lab=VDDA}
T {40 uA at rest} 1000 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=RPU
W=0.35
L=110
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l_RPU_P lab=VPD}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l_RPU_M lab=VPU}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l_RPU_B lab=VSSA}
T {biases VPU at VPD, slow against a step} 1260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=CPU model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -30 0 1 {name=l_CPU_c0 lab=VSWH}
C {devices/lab_pin.sym} 1560 30 0 1 {name=l_CPU_c1 lab=VPU}
T {a droop of VSWH pulls VPU down, so MPU sources more} 1520 50 0 0 0.2 0.2 {}
T {LEVEL} 0 140 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 230 0 0 {name=MR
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
C {devices/lab_pin.sym} 20 200 0 1 {name=l_MR_S lab=XA}
C {devices/lab_pin.sym} -20 230 0 0 {name=l_MR_G lab=VSSA}
C {devices/lab_pin.sym} 20 260 0 1 {name=l_MR_D lab=VSSA}
C {devices/lab_pin.sym} 20 230 0 1 {name=l_MR_B lab=XA}
T {switch replica at 5x its density, VSWH sits 0.2 V over S} -40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 230 0 0 {name=MW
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
C {devices/lab_pin.sym} 280 200 0 1 {name=l_MW_S lab=XA}
C {devices/lab_pin.sym} 240 230 0 0 {name=l_MW_G lab=VG}
C {devices/lab_pin.sym} 280 260 0 1 {name=l_MW_D lab=VG}
C {devices/lab_pin.sym} 280 230 0 1 {name=l_MW_B lab=XA}
T {shifter, lower density than MF, lifts VSWH about 30 mV above XA} 220 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 230 0 0 {name=MNW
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
C {devices/lab_pin.sym} 540 200 0 1 {name=l_MNW_D lab=VG}
C {devices/lab_pin.sym} 500 230 0 0 {name=l_MNW_G lab=VBN}
C {devices/lab_pin.sym} 540 260 0 1 {name=l_MNW_S lab=VSSA}
C {devices/lab_pin.sym} 540 230 0 1 {name=l_MNW_B lab=VSSA}
T {3.4 uA for the shifter} 480 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 230 0 0 {name=CG model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 200 0 1 {name=l_CG_c0 lab=VG}
C {devices/lab_pin.sym} 780 260 0 1 {name=l_CG_c1 lab=VSSA}
T {holds VG through the step} 740 280 0 0 0.2 0.2 {}
T {FOLLOWER} 0 370 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 460 0 0 {name=MF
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
C {devices/lab_pin.sym} 20 430 0 1 {name=l_MF_S lab=VSWH}
C {devices/lab_pin.sym} -20 460 0 0 {name=l_MF_G lab=VG}
C {devices/lab_pin.sym} 20 490 0 1 {name=l_MF_D lab=VSSA}
C {devices/lab_pin.sym} 20 460 0 1 {name=l_MF_B lab=VSWH}
T {wide, near weak inversion, so it lets go fast when VSWH droops} -40 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 460 0 0 {name=CSW model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 260 430 0 1 {name=l_CSW_c0 lab=VSWH}
C {devices/lab_pin.sym} 260 490 0 1 {name=l_CSW_c1 lab=VSSA}
T {holds VSWH through a full-scale step} 220 510 0 0 0.2 0.2 {}
