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
