v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {START-UP} -1300 -600 0 0 0.45 0.45 {}
T {weak pull-up,
well under 1 uA} -1060 -410 0 0 0.2 0.2 {}
T {holds XS low
once the core runs} -1260 170 0 1 0.2 0.2 {}
T {kicks VPB low
while the core
is off} -1340 -130 0 1 0.2 0.2 {}
T {BIAS} -840 -600 0 0 0.45 0.45 {}
T {about 2 uA} -670 -440 0 0 0.2 0.2 {}
T {4x side, sets
gm = const / RB} -860 -310 0 1 0.2 0.2 {}
T {1x side of the
constant-gm core,
input-pair density} -500 -310 0 0 0.2 0.2 {}
T {long for matching
of the two branches} -860 170 0 1 0.2 0.2 {}
T {as MNB1, forces
equal branch
currents} -500 170 0 0 0.2 0.2 {}
T {INPUT STAGE} -160 -600 0 0 0.45 0.45 {}
T {tail 4 uA,
2x MPB1} 160 -410 0 0 0.2 0.2 {}
T {240 um2 for 0.70 mV
sigma of Vth; W/L 1.7
keeps VSD over 0.25 V;
body at XT} -150 -100 0 1 0.2 0.2 {}
T {as MP1, the pair
gives 1.0 mV of
offset sigma} 270 -190 0 0 0.2 0.2 {}
T {mirror load, 2 uA;
long for low gm and
0.47 mV of Vth sigma} -160 170 0 1 0.2 0.2 {}
T {as MN1} 280 170 0 0 0.2 0.2 {}
T {OUTPUT STAGE} 400 -600 0 0 0.45 0.45 {}
T {moves the Miller
zero into the left
half plane} 550 -80 0 0 0.2 0.2 {}
T {Miller cap, sets
the loop crossover} 550 40 0 0 0.2 0.2 {}
T {10 uA, 5x MPB1} 880 -410 0 0 0.2 0.2 {}
T {5x MN1 at 10 uA,
no systematic offset} 880 170 0 0 0.2 0.2 {}
N -1440 -480 840 -480 {lab=VDDA}
N -1440 320 840 320 {lab=VSSA}
N -1160 -480 -1160 -410 {lab=VDDA}
N -1160 -380 -1140 -380 {lab=VDDA}
N -1140 -410 -1140 -380 {lab=VDDA}
N -1160 -410 -1140 -410 {lab=VDDA}
N -1220 -380 -1200 -380 {lab=VSSA}
N -1160 -350 -1160 170 {lab=XS}
N -1160 230 -1160 320 {lab=VSSA}
N -1180 200 -1160 200 {lab=VSSA}
N -1180 200 -1180 230 {lab=VSSA}
N -1180 230 -1160 230 {lab=VSSA}
N -1120 200 -1080 200 {lab=VNB}
N -1080 120 -1080 200 {lab=VNB}
N -1080 120 -760 120 {lab=VNB}
N -1200 -100 -1160 -100 {lab=XS}
N -1240 -170 -1240 -130 {lab=VPB}
N -1240 -70 -1240 320 {lab=VSSA}
N -1260 -100 -1240 -100 {lab=VSSA}
N -1260 -100 -1260 -70 {lab=VSSA}
N -1260 -70 -1240 -70 {lab=VSSA}
N -760 -480 -760 -440 {lab=VDDA}
N -760 -380 -760 -310 {lab=XR}
N -780 -280 -760 -280 {lab=VDDA}
N -780 -480 -780 -280 {lab=VDDA}
N -760 -250 -760 170 {lab=VNB}
N -720 150 -720 200 {lab=VNB}
N -760 150 -720 150 {lab=VNB}
N -760 230 -760 320 {lab=VSSA}
N -780 200 -760 200 {lab=VSSA}
N -780 200 -780 230 {lab=VSSA}
N -780 230 -760 230 {lab=VSSA}
N -600 -480 -600 -310 {lab=VDDA}
N -600 -280 -580 -280 {lab=VDDA}
N -580 -310 -580 -280 {lab=VDDA}
N -600 -310 -580 -310 {lab=VDDA}
N -720 -280 -640 -280 {lab=VPB}
N -640 -280 -640 -220 {lab=VPB}
N -640 -220 -600 -220 {lab=VPB}
N -720 200 -640 200 {lab=VNB}
N -600 230 -600 320 {lab=VSSA}
N -600 200 -580 200 {lab=VSSA}
N -580 200 -580 230 {lab=VSSA}
N -600 230 -580 230 {lab=VSSA}
N -600 -250 -600 170 {lab=VPB}
N -600 -100 -340 -100 {lab=VPB}
N -340 -380 -340 -100 {lab=VPB}
N -340 -380 20 -380 {lab=VPB}
N 60 -480 60 -410 {lab=VDDA}
N 60 -380 80 -380 {lab=VDDA}
N 80 -410 80 -380 {lab=VDDA}
N 60 -410 80 -410 {lab=VDDA}
N 60 -350 60 -220 {lab=XT}
N -60 -220 180 -220 {lab=XT}
N -60 -220 -60 -150 {lab=XT}
N -60 -120 -40 -120 {lab=XT}
N -40 -150 -40 -120 {lab=XT}
N -60 -150 -40 -150 {lab=XT}
N 180 -220 180 -150 {lab=XT}
N 160 -120 180 -120 {lab=XT}
N 160 -150 160 -120 {lab=XT}
N 160 -150 180 -150 {lab=XT}
N -60 -90 -60 170 {lab=XA}
N 180 -90 180 170 {lab=XO1}
N -20 200 140 200 {lab=XA}
N -20 150 -20 200 {lab=XA}
N -60 150 -20 150 {lab=XA}
N -60 230 -60 320 {lab=VSSA}
N -80 200 -60 200 {lab=VSSA}
N -80 200 -80 230 {lab=VSSA}
N -80 230 -60 230 {lab=VSSA}
N 180 230 180 320 {lab=VSSA}
N 180 200 200 200 {lab=VSSA}
N 200 200 200 230 {lab=VSSA}
N 180 230 200 230 {lab=VSSA}
N 180 -70 440 -70 {lab=XO1}
N 440 -10 440 30 {lab=XZ}
N 440 90 440 120 {lab=OUT}
N 440 120 780 120 {lab=OUT}
N 180 160 700 160 {lab=XO1}
N 700 160 700 200 {lab=XO1}
N 700 200 740 200 {lab=XO1}
N 780 230 780 320 {lab=VSSA}
N 780 200 800 200 {lab=VSSA}
N 800 200 800 230 {lab=VSSA}
N 780 230 800 230 {lab=VSSA}
N 780 -480 780 -410 {lab=VDDA}
N 780 -380 800 -380 {lab=VDDA}
N 800 -410 800 -380 {lab=VDDA}
N 780 -410 800 -410 {lab=VDDA}
N 780 -350 780 170 {lab=OUT}
N 780 60 980 60 {lab=OUT}
C {devices/iopin.sym} -1440 -480 0 1 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -1440 320 0 1 {name=p_VSSA lab=VSSA}
C {devices/ipin.sym} -1440 -60 0 0 {name=p_INP lab=INP}
C {devices/ipin.sym} -1440 -20 0 0 {name=p_INN lab=INN}
C {devices/opin.sym} 980 60 0 0 {name=p_OUT lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} -1180 -380 0 0 {name=MS1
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
C {sky130_fd_pr/nfet_01v8.sym} -1140 200 0 1 {name=MS2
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
C {sky130_fd_pr/nfet_01v8.sym} -1220 -100 0 1 {name=MS3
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
C {sky130_fd_pr/res_high_po.sym} -760 -410 0 1 {name=RB
W=0.35
L=65
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -740 -280 0 1 {name=MPB2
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
C {sky130_fd_pr/nfet_01v8.sym} -740 200 0 1 {name=MNB1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -620 -280 0 0 {name=MPB1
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
C {sky130_fd_pr/nfet_01v8.sym} -620 200 0 0 {name=MNB2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 -380 0 0 {name=MPT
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -80 -120 0 0 {name=MP1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -120 0 1 {name=MP2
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
C {sky130_fd_pr/nfet_01v8.sym} -40 200 0 1 {name=MN1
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
C {sky130_fd_pr/nfet_01v8.sym} 160 200 0 0 {name=MN2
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
C {sky130_fd_pr/res_high_po.sym} 440 -40 0 0 {name=RZ
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 60 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 200 0 0 {name=MN3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -380 0 0 {name=MP3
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
C {devices/lab_pin.sym} -1220 -380 0 0 {name=l1 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} -1160 -250 0 0 {name=l2 sig_type=std_logic lab=XS}
C {devices/lab_pin.sym} -1240 -170 0 0 {name=l3 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} -740 -410 0 1 {name=l4 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} -760 -340 0 0 {name=l5 sig_type=std_logic lab=XR}
C {devices/lab_wire.sym} -760 0 0 0 {name=l6 sig_type=std_logic lab=VNB}
C {devices/lab_wire.sym} -600 -150 0 0 {name=l7 sig_type=std_logic lab=VPB}
C {devices/lab_wire.sym} 100 -220 0 0 {name=l8 sig_type=std_logic lab=XT}
C {devices/lab_pin.sym} -100 -120 0 0 {name=l9 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l10 sig_type=std_logic lab=INP}
C {devices/lab_wire.sym} -60 60 0 0 {name=l11 sig_type=std_logic lab=XA}
C {devices/lab_wire.sym} 180 60 0 0 {name=l12 sig_type=std_logic lab=XO1}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l13 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 440 20 0 0 {name=l14 sig_type=std_logic lab=XZ}
C {devices/lab_pin.sym} 740 -380 0 0 {name=l15 sig_type=std_logic lab=VPB}
T {POWER-DOWN} -1300 460 0 0 0.45 0.45 {}
C {devices/ipin.sym} -1440 400 0 0 {name=p_PD lab=PD}
C {devices/ipin.sym} -1440 440 0 0 {name=p_PDB lab=PDB}
C {sky130_fd_pr/nfet_01v8.sym} -1240 620 0 0 {name=MPDS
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
N -1220 590 -1220 570 {lab=XS}
C {devices/lab_pin.sym} -1220 570 0 1 {name=l901 sig_type=std_logic lab=XS}
N -1260 620 -1280 620 {lab=PD}
C {devices/lab_pin.sym} -1280 620 0 0 {name=l902 sig_type=std_logic lab=PD}
N -1220 650 -1220 670 {lab=VSSA}
C {devices/lab_pin.sym} -1220 670 0 1 {name=l903 sig_type=std_logic lab=VSSA}
N -1220 620 -1180 620 {lab=VSSA}
C {devices/lab_pin.sym} -1180 620 0 1 {name=l904 sig_type=std_logic lab=VSSA}
T {holds XS within 3 mV of
VSSA against MS1's 0.5 to
0.9 uA, so the kick waits
for PD to fall} -1040 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 620 0 0 {name=MPDB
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
N -780 590 -780 570 {lab=VDDA}
C {devices/lab_pin.sym} -780 570 0 1 {name=l905 sig_type=std_logic lab=VDDA}
N -820 620 -840 620 {lab=PDB}
C {devices/lab_pin.sym} -840 620 0 0 {name=l906 sig_type=std_logic lab=PDB}
N -780 650 -780 670 {lab=VPB}
C {devices/lab_pin.sym} -780 670 0 1 {name=l907 sig_type=std_logic lab=VPB}
N -780 620 -740 620 {lab=VDDA}
C {devices/lab_pin.sym} -740 620 0 1 {name=l908 sig_type=std_logic lab=VDDA}
T {stops the bias core} -600 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -360 620 0 0 {name=MPDN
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
N -340 590 -340 570 {lab=VNB}
C {devices/lab_pin.sym} -340 570 0 1 {name=l909 sig_type=std_logic lab=VNB}
N -380 620 -400 620 {lab=PD}
C {devices/lab_pin.sym} -400 620 0 0 {name=l910 sig_type=std_logic lab=PD}
N -340 650 -340 670 {lab=VSSA}
C {devices/lab_pin.sym} -340 670 0 1 {name=l911 sig_type=std_logic lab=VSSA}
N -340 620 -300 620 {lab=VSSA}
C {devices/lab_pin.sym} -300 620 0 1 {name=l912 sig_type=std_logic lab=VSSA}
T {empties VNB, so MS2
lets the kick fire
on every exit} -160 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 620 0 0 {name=MPDO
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
N 100 590 100 570 {lab=XO1}
C {devices/lab_pin.sym} 100 570 0 1 {name=l913 sig_type=std_logic lab=XO1}
N 60 620 40 620 {lab=PD}
C {devices/lab_pin.sym} 40 620 0 0 {name=l914 sig_type=std_logic lab=PD}
N 100 650 100 670 {lab=VSSA}
C {devices/lab_pin.sym} 100 670 0 1 {name=l915 sig_type=std_logic lab=VSSA}
N 100 620 140 620 {lab=VSSA}
C {devices/lab_pin.sym} 140 620 0 1 {name=l916 sig_type=std_logic lab=VSSA}
T {keeps MN3 off} 280 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 620 0 0 {name=MPDU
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
model=pfet_01v8
spiceprefix=X
}
N 540 590 540 570 {lab=VDDA}
C {devices/lab_pin.sym} 540 570 0 1 {name=l917 sig_type=std_logic lab=VDDA}
N 500 620 480 620 {lab=PDB}
C {devices/lab_pin.sym} 480 620 0 0 {name=l918 sig_type=std_logic lab=PDB}
N 540 650 540 670 {lab=OUT}
C {devices/lab_pin.sym} 540 670 0 1 {name=l919 sig_type=std_logic lab=OUT}
N 540 620 580 620 {lab=VDDA}
C {devices/lab_pin.sym} 580 620 0 1 {name=l920 sig_type=std_logic lab=VDDA}
T {VBPREF to VDDA: the
reference PMOS and
its copies off} 720 600 0 0 0.2 0.2 {}
T {standard-Vt switches: off, each leaks under 5 pA at ff, 85 C} -1300 740 0 0 0.2 0.2 {}
T {SLEW BOOST} -1300 800 0 0 0.45 0.45 {}
T {Leaving power-down, CC must move from VDDA to its working voltage. While the reference is far from its
final current MBN outruns MBD, XB falls and MBT adds about 6 uA to the tail, so CC slews two to three times
faster. Once settled MBD could carry three to seven times MBN's current, so the boost ends between a seventh
and a third of the final current and XB then sits within 0.15 V of VDDA. Every gate here is small: the
loop's output, VPB and VNB see no more than a square micrometre each.} -1300 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1240 960 0 0 {name=MBD
W=0.42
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
N -1220 930 -1220 910 {lab=VDDA}
C {devices/lab_pin.sym} -1220 910 0 1 {name=l921 sig_type=std_logic lab=VDDA}
N -1260 960 -1280 960 {lab=OUT}
C {devices/lab_pin.sym} -1280 960 0 0 {name=l922 sig_type=std_logic lab=OUT}
N -1220 990 -1220 1010 {lab=XB}
C {devices/lab_pin.sym} -1220 1010 0 1 {name=l923 sig_type=std_logic lab=XB}
N -1220 960 -1180 960 {lab=VDDA}
C {devices/lab_pin.sym} -1180 960 0 1 {name=l924 sig_type=std_logic lab=VDDA}
T {a small gate on
the loop's output} -1040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 960 0 0 {name=MBN
W=0.5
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
N -680 930 -680 910 {lab=XB}
C {devices/lab_pin.sym} -680 910 0 1 {name=l925 sig_type=std_logic lab=XB}
N -720 960 -740 960 {lab=VNB}
C {devices/lab_pin.sym} -740 960 0 0 {name=l926 sig_type=std_logic lab=VNB}
N -680 990 -680 1010 {lab=VSSA}
C {devices/lab_pin.sym} -680 1010 0 1 {name=l927 sig_type=std_logic lab=VSSA}
N -680 960 -640 960 {lab=VSSA}
C {devices/lab_pin.sym} -640 960 0 1 {name=l928 sig_type=std_logic lab=VSSA}
T {MNB1's density,
0.6 to 2.3 uA} -500 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -160 960 0 0 {name=MBT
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
N -140 930 -140 910 {lab=VDDA}
C {devices/lab_pin.sym} -140 910 0 1 {name=l929 sig_type=std_logic lab=VDDA}
N -180 960 -200 960 {lab=VPB}
C {devices/lab_pin.sym} -200 960 0 0 {name=l930 sig_type=std_logic lab=VPB}
N -140 990 -140 1010 {lab=XBS}
C {devices/lab_pin.sym} -140 1010 0 1 {name=l931 sig_type=std_logic lab=XBS}
N -140 960 -100 960 {lab=VDDA}
C {devices/lab_pin.sym} -100 960 0 1 {name=l932 sig_type=std_logic lab=VDDA}
T {about 6 uA} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 960 0 0 {name=MBS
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
model=pfet_01v8
spiceprefix=X
}
N 400 930 400 910 {lab=XBS}
C {devices/lab_pin.sym} 400 910 0 1 {name=l933 sig_type=std_logic lab=XBS}
N 360 960 340 960 {lab=XB}
C {devices/lab_pin.sym} 340 960 0 0 {name=l934 sig_type=std_logic lab=XB}
N 400 990 400 1010 {lab=XT}
C {devices/lab_pin.sym} 400 1010 0 1 {name=l935 sig_type=std_logic lab=XT}
N 400 960 440 960 {lab=VDDA}
C {devices/lab_pin.sym} 440 960 0 1 {name=l936 sig_type=std_logic lab=VDDA}
T {switch on the tail side:
the tail sees one small
drain} 580 940 0 0 0.2 0.2 {}
