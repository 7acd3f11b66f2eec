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
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=INP}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=INN}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=OUT}
T {BIAS} 0 -90 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPB1
W=5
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_MPB1_S lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MPB1_G lab=VPB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_MPB1_D lab=VPB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_MPB1_B lab=VDDA}
T {1x side of the constant-gm core, input-pair density} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MPB2
W=20
L=4
nf=4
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
C {devices/lab_pin.sym} 280 -30 0 1 {name=l_MPB2_S lab=XR}
C {devices/lab_pin.sym} 240 0 0 0 {name=l_MPB2_G lab=VPB}
C {devices/lab_pin.sym} 280 30 0 1 {name=l_MPB2_D lab=VNB}
C {devices/lab_pin.sym} 280 0 0 1 {name=l_MPB2_B lab=VDDA}
T {4x side, sets gm = const / RB} 220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=RB
W=0.35
L=65
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l_RB_P lab=VDDA}
C {devices/lab_pin.sym} 520 30 0 1 {name=l_RB_M lab=XR}
C {devices/lab_pin.sym} 500 0 0 0 {name=l_RB_B lab=VSSA}
T {about 2 uA} 480 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MNB1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l_MNB1_D lab=VNB}
C {devices/lab_pin.sym} 760 0 0 0 {name=l_MNB1_G lab=VNB}
C {devices/lab_pin.sym} 800 30 0 1 {name=l_MNB1_S lab=VSSA}
C {devices/lab_pin.sym} 800 0 0 1 {name=l_MNB1_B lab=VSSA}
T {long for matching of the two branches} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MNB2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l_MNB2_D lab=VPB}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l_MNB2_G lab=VNB}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l_MNB2_S lab=VSSA}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l_MNB2_B lab=VSSA}
T {as MNB1, forces equal branch currents} 1000 50 0 0 0.2 0.2 {}
T {START-UP} 0 140 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 230 0 0 {name=MS1
W=0.42
L=20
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
C {devices/lab_pin.sym} 20 200 0 1 {name=l_MS1_S lab=VDDA}
C {devices/lab_pin.sym} -20 230 0 0 {name=l_MS1_G lab=VSSA}
C {devices/lab_pin.sym} 20 260 0 1 {name=l_MS1_D lab=XS}
C {devices/lab_pin.sym} 20 230 0 1 {name=l_MS1_B lab=VDDA}
T {weak pull-up, well under 1 uA} -40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 230 0 0 {name=MS2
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
C {devices/lab_pin.sym} 280 200 0 1 {name=l_MS2_D lab=XS}
C {devices/lab_pin.sym} 240 230 0 0 {name=l_MS2_G lab=VNB}
C {devices/lab_pin.sym} 280 260 0 1 {name=l_MS2_S lab=VSSA}
C {devices/lab_pin.sym} 280 230 0 1 {name=l_MS2_B lab=VSSA}
T {holds XS low once the core runs} 220 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 230 0 0 {name=MS3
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
C {devices/lab_pin.sym} 540 200 0 1 {name=l_MS3_D lab=VPB}
C {devices/lab_pin.sym} 500 230 0 0 {name=l_MS3_G lab=XS}
C {devices/lab_pin.sym} 540 260 0 1 {name=l_MS3_S lab=VSSA}
C {devices/lab_pin.sym} 540 230 0 1 {name=l_MS3_B lab=VSSA}
T {kicks VPB low while the core is off} 480 280 0 0 0.2 0.2 {}
T {INPUT STAGE} 0 370 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 460 0 0 {name=MPT
W=10
L=4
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
C {devices/lab_pin.sym} 20 430 0 1 {name=l_MPT_S lab=VDDA}
C {devices/lab_pin.sym} -20 460 0 0 {name=l_MPT_G lab=VPB}
C {devices/lab_pin.sym} 20 490 0 1 {name=l_MPT_D lab=XT}
C {devices/lab_pin.sym} 20 460 0 1 {name=l_MPT_B lab=VDDA}
T {tail 4 uA, 2x MPB1} -40 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 460 0 0 {name=MP1
W=20
L=12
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
C {devices/lab_pin.sym} 280 430 0 1 {name=l_MP1_S lab=XT}
C {devices/lab_pin.sym} 240 460 0 0 {name=l_MP1_G lab=INN}
C {devices/lab_pin.sym} 280 490 0 1 {name=l_MP1_D lab=XA}
C {devices/lab_pin.sym} 280 460 0 1 {name=l_MP1_B lab=XT}
T {240 um2 for 0.70 mV sigma of Vth; W/L 1.7 keeps VSD over 0.25 V; body at XT} 220 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 460 0 0 {name=MP2
W=20
L=12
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
C {devices/lab_pin.sym} 540 430 0 1 {name=l_MP2_S lab=XT}
C {devices/lab_pin.sym} 500 460 0 0 {name=l_MP2_G lab=INP}
C {devices/lab_pin.sym} 540 490 0 1 {name=l_MP2_D lab=XO1}
C {devices/lab_pin.sym} 540 460 0 1 {name=l_MP2_B lab=XT}
T {as MP1, the pair gives 1.0 mV of offset sigma} 480 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 460 0 0 {name=MN1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 430 0 1 {name=l_MN1_D lab=XA}
C {devices/lab_pin.sym} 760 460 0 0 {name=l_MN1_G lab=XA}
C {devices/lab_pin.sym} 800 490 0 1 {name=l_MN1_S lab=VSSA}
C {devices/lab_pin.sym} 800 460 0 1 {name=l_MN1_B lab=VSSA}
T {mirror load, 2 uA; long for low gm and 0.47 mV of Vth sigma} 740 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 460 0 0 {name=MN2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l_MN2_D lab=XO1}
C {devices/lab_pin.sym} 1020 460 0 0 {name=l_MN2_G lab=XA}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l_MN2_S lab=VSSA}
C {devices/lab_pin.sym} 1060 460 0 1 {name=l_MN2_B lab=VSSA}
T {as MN1} 1000 510 0 0 0.2 0.2 {}
T {OUTPUT STAGE} 0 600 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 690 0 0 {name=MN3
W=25
L=10
nf=5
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
C {devices/lab_pin.sym} 20 660 0 1 {name=l_MN3_D lab=OUT}
C {devices/lab_pin.sym} -20 690 0 0 {name=l_MN3_G lab=XO1}
C {devices/lab_pin.sym} 20 720 0 1 {name=l_MN3_S lab=VSSA}
C {devices/lab_pin.sym} 20 690 0 1 {name=l_MN3_B lab=VSSA}
T {5x MN1 at 10 uA, no systematic offset} -40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 690 0 0 {name=MP3
W=25
L=4
nf=5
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
C {devices/lab_pin.sym} 280 660 0 1 {name=l_MP3_S lab=VDDA}
C {devices/lab_pin.sym} 240 690 0 0 {name=l_MP3_G lab=VPB}
C {devices/lab_pin.sym} 280 720 0 1 {name=l_MP3_D lab=OUT}
C {devices/lab_pin.sym} 280 690 0 1 {name=l_MP3_B lab=VDDA}
T {10 uA, 5x MPB1} 220 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 690 0 0 {name=RZ
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 660 0 1 {name=l_RZ_P lab=XO1}
C {devices/lab_pin.sym} 520 720 0 1 {name=l_RZ_M lab=XZ}
C {devices/lab_pin.sym} 500 690 0 0 {name=l_RZ_B lab=VSSA}
T {moves the Miller zero into the left half plane} 480 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 690 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
C {devices/lab_pin.sym} 780 660 0 1 {name=l_CC_c0 lab=XZ}
C {devices/lab_pin.sym} 780 720 0 1 {name=l_CC_c1 lab=OUT}
T {Miller cap, sets the loop crossover} 740 740 0 0 0.2 0.2 {}
