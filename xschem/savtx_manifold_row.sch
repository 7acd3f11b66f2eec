v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REPLICA} -40 -680 0 0 0.45 0.45 {}
T {MS1A to MS4D: one finger of a
unit source, a device of its own
as the array extracts} 680 -300 0 0 0.2 0.2 {}
T {MC1 to MC4:
unit cascode} 120 -290 0 0 0.2 0.2 {}
T {VBP rides
on VDDA} -190 -390 0 0 0.2 0.2 {}
T {NMOS MIRROR} 630 -170 0 0 0.45 0.45 {}
T {MNC1 to MNC4: cascode,
as in the shared diode} 630 -70 0 0 0.2 0.2 {}
T {MND1 to MND4: row device, 10 uA;
64 um2 each against row-to-row
mismatch} 630 110 0 0 0.2 0.2 {}
T {CASCODE BIAS} 2450 -680 0 0 0.45 0.45 {}
T {triode, sets VSD of
the unit sources} 2630 -470 0 0 0.2 0.2 {}
T {unit cascode
replica} 2630 -340 0 0 0.2 0.2 {}
T {row device, no cascode:
VBC is near 0.33 V
at ss_cold} 2630 90 0 0 0.2 0.2 {}
T {VBC rides
on VDDA} 2340 -390 0 0 0.2 0.2 {}
N -560 -560 2590 -560 {lab=VDDA}
N -560 240 2590 240 {lab=VSSA}
N -80 -500 2030 -500 {lab=VBP}
N 0 -560 0 -470 {lab=VDDA}
N 0 -440 20 -440 {lab=VDDA}
N 20 -470 20 -440 {lab=VDDA}
N 0 -470 20 -470 {lab=VDDA}
N -40 -500 -40 -440 {lab=VBP}
N 0 -410 0 -360 {lab=XS1}
N 130 -560 130 -470 {lab=VDDA}
N 130 -440 150 -440 {lab=VDDA}
N 150 -470 150 -440 {lab=VDDA}
N 130 -470 150 -470 {lab=VDDA}
N 90 -500 90 -440 {lab=VBP}
N 130 -410 130 -360 {lab=XS1}
N 260 -560 260 -470 {lab=VDDA}
N 260 -440 280 -440 {lab=VDDA}
N 280 -470 280 -440 {lab=VDDA}
N 260 -470 280 -470 {lab=VDDA}
N 220 -500 220 -440 {lab=VBP}
N 260 -410 260 -360 {lab=XS1}
N 390 -560 390 -470 {lab=VDDA}
N 390 -440 410 -440 {lab=VDDA}
N 410 -470 410 -440 {lab=VDDA}
N 390 -470 410 -470 {lab=VDDA}
N 350 -500 350 -440 {lab=VBP}
N 390 -410 390 -360 {lab=XS1}
N 0 -360 130 -360 {lab=XS1}
N 130 -360 260 -360 {lab=XS1}
N 260 -360 390 -360 {lab=XS1}
N 0 -360 0 -310 {lab=XS1}
N -40 -330 -40 -280 {lab=VBC}
N 0 -280 20 -280 {lab=VDDA}
N 20 -280 20 -235 {lab=VDDA}
N 0 -250 0 -200 {lab=VBP}
N 560 -560 560 -470 {lab=VDDA}
N 560 -440 580 -440 {lab=VDDA}
N 580 -470 580 -440 {lab=VDDA}
N 560 -470 580 -470 {lab=VDDA}
N 520 -500 520 -440 {lab=VBP}
N 560 -410 560 -360 {lab=XS2}
N 690 -560 690 -470 {lab=VDDA}
N 690 -440 710 -440 {lab=VDDA}
N 710 -470 710 -440 {lab=VDDA}
N 690 -470 710 -470 {lab=VDDA}
N 650 -500 650 -440 {lab=VBP}
N 690 -410 690 -360 {lab=XS2}
N 820 -560 820 -470 {lab=VDDA}
N 820 -440 840 -440 {lab=VDDA}
N 840 -470 840 -440 {lab=VDDA}
N 820 -470 840 -470 {lab=VDDA}
N 780 -500 780 -440 {lab=VBP}
N 820 -410 820 -360 {lab=XS2}
N 950 -560 950 -470 {lab=VDDA}
N 950 -440 970 -440 {lab=VDDA}
N 970 -470 970 -440 {lab=VDDA}
N 950 -470 970 -470 {lab=VDDA}
N 910 -500 910 -440 {lab=VBP}
N 950 -410 950 -360 {lab=XS2}
N 560 -360 690 -360 {lab=XS2}
N 690 -360 820 -360 {lab=XS2}
N 820 -360 950 -360 {lab=XS2}
N 560 -360 560 -310 {lab=XS2}
N 520 -330 520 -280 {lab=VBC}
N 560 -280 580 -280 {lab=VDDA}
N 580 -280 580 -235 {lab=VDDA}
N 560 -250 560 -200 {lab=VBP}
N 1120 -560 1120 -470 {lab=VDDA}
N 1120 -440 1140 -440 {lab=VDDA}
N 1140 -470 1140 -440 {lab=VDDA}
N 1120 -470 1140 -470 {lab=VDDA}
N 1080 -500 1080 -440 {lab=VBP}
N 1120 -410 1120 -360 {lab=XS3}
N 1250 -560 1250 -470 {lab=VDDA}
N 1250 -440 1270 -440 {lab=VDDA}
N 1270 -470 1270 -440 {lab=VDDA}
N 1250 -470 1270 -470 {lab=VDDA}
N 1210 -500 1210 -440 {lab=VBP}
N 1250 -410 1250 -360 {lab=XS3}
N 1380 -560 1380 -470 {lab=VDDA}
N 1380 -440 1400 -440 {lab=VDDA}
N 1400 -470 1400 -440 {lab=VDDA}
N 1380 -470 1400 -470 {lab=VDDA}
N 1340 -500 1340 -440 {lab=VBP}
N 1380 -410 1380 -360 {lab=XS3}
N 1510 -560 1510 -470 {lab=VDDA}
N 1510 -440 1530 -440 {lab=VDDA}
N 1530 -470 1530 -440 {lab=VDDA}
N 1510 -470 1530 -470 {lab=VDDA}
N 1470 -500 1470 -440 {lab=VBP}
N 1510 -410 1510 -360 {lab=XS3}
N 1120 -360 1250 -360 {lab=XS3}
N 1250 -360 1380 -360 {lab=XS3}
N 1380 -360 1510 -360 {lab=XS3}
N 1120 -360 1120 -310 {lab=XS3}
N 1080 -330 1080 -280 {lab=VBC}
N 1120 -280 1140 -280 {lab=VDDA}
N 1140 -280 1140 -235 {lab=VDDA}
N 1120 -250 1120 -200 {lab=VBP}
N 1680 -560 1680 -470 {lab=VDDA}
N 1680 -440 1700 -440 {lab=VDDA}
N 1700 -470 1700 -440 {lab=VDDA}
N 1680 -470 1700 -470 {lab=VDDA}
N 1640 -500 1640 -440 {lab=VBP}
N 1680 -410 1680 -360 {lab=XS4}
N 1810 -560 1810 -470 {lab=VDDA}
N 1810 -440 1830 -440 {lab=VDDA}
N 1830 -470 1830 -440 {lab=VDDA}
N 1810 -470 1830 -470 {lab=VDDA}
N 1770 -500 1770 -440 {lab=VBP}
N 1810 -410 1810 -360 {lab=XS4}
N 1940 -560 1940 -470 {lab=VDDA}
N 1940 -440 1960 -440 {lab=VDDA}
N 1960 -470 1960 -440 {lab=VDDA}
N 1940 -470 1960 -470 {lab=VDDA}
N 1900 -500 1900 -440 {lab=VBP}
N 1940 -410 1940 -360 {lab=XS4}
N 2070 -560 2070 -470 {lab=VDDA}
N 2070 -440 2090 -440 {lab=VDDA}
N 2090 -470 2090 -440 {lab=VDDA}
N 2070 -470 2090 -470 {lab=VDDA}
N 2030 -500 2030 -440 {lab=VBP}
N 2070 -410 2070 -360 {lab=XS4}
N 1680 -360 1810 -360 {lab=XS4}
N 1810 -360 1940 -360 {lab=XS4}
N 1940 -360 2070 -360 {lab=XS4}
N 1680 -360 1680 -310 {lab=XS4}
N 1640 -330 1640 -280 {lab=VBC}
N 1680 -280 1700 -280 {lab=VDDA}
N 1700 -280 1700 -235 {lab=VDDA}
N 1680 -250 1680 -200 {lab=VBP}
N -40 -330 2490 -330 {lab=VBC}
N -300 -560 -300 -410 {lab=VDDA}
N -300 -350 -300 -300 {lab=VBP}
N -300 -300 -80 -300 {lab=VBP}
N -80 -500 -80 -200 {lab=VBP}
N -80 -200 0 -200 {lab=VBP}
N 0 -200 130 -200 {lab=VBP}
N 130 -200 260 -200 {lab=VBP}
N 260 -200 390 -200 {lab=VBP}
N 390 -200 520 -200 {lab=VBP}
N 520 -200 560 -200 {lab=VBP}
N 560 -200 1120 -200 {lab=VBP}
N 1120 -200 1680 -200 {lab=VBP}
N 130 -200 130 -90 {lab=VBP}
N 90 -130 90 -60 {lab=VBNC}
N 130 -60 150 -60 {lab=VSSA}
N 150 -60 150 -15 {lab=VSSA}
N 130 -30 130 90 {lab=XN}
N 90 70 90 120 {lab=VBN}
N 130 150 130 240 {lab=VSSA}
N 130 120 150 120 {lab=VSSA}
N 150 120 150 150 {lab=VSSA}
N 130 150 150 150 {lab=VSSA}
N 260 -200 260 -90 {lab=VBP}
N 220 -130 220 -60 {lab=VBNC}
N 260 -60 280 -60 {lab=VSSA}
N 280 -60 280 -15 {lab=VSSA}
N 260 -30 260 90 {lab=XN}
N 220 70 220 120 {lab=VBN}
N 260 150 260 240 {lab=VSSA}
N 260 120 280 120 {lab=VSSA}
N 280 120 280 150 {lab=VSSA}
N 260 150 280 150 {lab=VSSA}
N 390 -200 390 -90 {lab=VBP}
N 350 -130 350 -60 {lab=VBNC}
N 390 -60 410 -60 {lab=VSSA}
N 410 -60 410 -15 {lab=VSSA}
N 390 -30 390 90 {lab=XN}
N 350 70 350 120 {lab=VBN}
N 390 150 390 240 {lab=VSSA}
N 390 120 410 120 {lab=VSSA}
N 410 120 410 150 {lab=VSSA}
N 390 150 410 150 {lab=VSSA}
N 520 -200 520 -90 {lab=VBP}
N 480 -130 480 -60 {lab=VBNC}
N 520 -60 540 -60 {lab=VSSA}
N 540 -60 540 -15 {lab=VSSA}
N 520 -30 520 90 {lab=XN}
N 480 70 480 120 {lab=VBN}
N 520 150 520 240 {lab=VSSA}
N 520 120 540 120 {lab=VSSA}
N 540 120 540 150 {lab=VSSA}
N 520 150 540 150 {lab=VSSA}
N -560 -130 480 -130 {lab=VBNC}
N -560 70 2490 70 {lab=VBN}
N 130 30 260 30 {lab=XN}
N 260 30 390 30 {lab=XN}
N 390 30 520 30 {lab=XN}
N 2530 -560 2530 -470 {lab=VDDA}
N 2530 -440 2550 -440 {lab=VDDA}
N 2550 -470 2550 -440 {lab=VDDA}
N 2530 -470 2550 -470 {lab=VDDA}
N 2530 -410 2530 -310 {lab=XB}
N 2490 -440 2490 -280 {lab=VBC}
N 2490 -280 2490 -230 {lab=VBC}
N 2490 -230 2530 -230 {lab=VBC}
N 2530 -280 2550 -280 {lab=VDDA}
N 2550 -280 2550 -235 {lab=VDDA}
N 2530 -250 2530 90 {lab=VBC}
N 2490 70 2490 120 {lab=VBN}
N 2530 150 2530 240 {lab=VSSA}
N 2530 120 2550 120 {lab=VSSA}
N 2550 120 2550 150 {lab=VSSA}
N 2530 150 2550 150 {lab=VSSA}
N 2230 -560 2230 -410 {lab=VDDA}
N 2230 -350 2230 -330 {lab=VBC}
N 2530 -100 2850 -100 {lab=VBC}
C {devices/iopin.sym} -560 -560 0 1 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -560 240 0 1 {name=p_VSSA lab=VSSA}
C {devices/ipin.sym} -560 70 0 0 {name=p_VBN lab=VBN}
C {devices/ipin.sym} -560 -130 0 0 {name=p_VBNC lab=VBNC}
C {devices/opin.sym} 2850 -20 0 0 {name=p_VBP lab=VBP}
C {devices/opin.sym} 2850 -100 0 0 {name=p_VBC lab=VBC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -440 0 0 {name=MS1A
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 110 -440 0 0 {name=MS1B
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -440 0 0 {name=MS1C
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 370 -440 0 0 {name=MS1D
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -280 0 0 {name=MC1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -440 0 0 {name=MS2A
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 670 -440 0 0 {name=MS2B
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -440 0 0 {name=MS2C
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 930 -440 0 0 {name=MS2D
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -280 0 0 {name=MC2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -440 0 0 {name=MS3A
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1230 -440 0 0 {name=MS3B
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -440 0 0 {name=MS3C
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1490 -440 0 0 {name=MS3D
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -280 0 0 {name=MC3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 -440 0 0 {name=MS4A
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1790 -440 0 0 {name=MS4B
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -440 0 0 {name=MS4C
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2050 -440 0 0 {name=MS4D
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 -280 0 0 {name=MC4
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
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -380 2 0 {name=CBP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 110 -60 0 0 {name=MNC1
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
C {sky130_fd_pr/nfet_01v8.sym} 110 120 0 0 {name=MND1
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
C {sky130_fd_pr/nfet_01v8.sym} 240 -60 0 0 {name=MNC2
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
C {sky130_fd_pr/nfet_01v8.sym} 240 120 0 0 {name=MND2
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
C {sky130_fd_pr/nfet_01v8.sym} 370 -60 0 0 {name=MNC3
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
C {sky130_fd_pr/nfet_01v8.sym} 370 120 0 0 {name=MND3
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
C {sky130_fd_pr/nfet_01v8.sym} 500 -60 0 0 {name=MNC4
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
C {sky130_fd_pr/nfet_01v8.sym} 500 120 0 0 {name=MND4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2510 -440 0 0 {name=MPT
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2510 -280 0 0 {name=MPC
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
C {sky130_fd_pr/nfet_01v8.sym} 2510 120 0 0 {name=MNB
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 2230 -380 2 0 {name=CBC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 200 -360 0 0 {name=l1 sig_type=std_logic lab=XS1}
C {devices/lab_pin.sym} 20 -235 0 1 {name=l2 sig_type=std_logic lab=VDDA}
C {devices/lab_wire.sym} 760 -360 0 0 {name=l3 sig_type=std_logic lab=XS2}
C {devices/lab_pin.sym} 580 -235 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {devices/lab_wire.sym} 1320 -360 0 0 {name=l5 sig_type=std_logic lab=XS3}
C {devices/lab_pin.sym} 1140 -235 0 1 {name=l6 sig_type=std_logic lab=VDDA}
C {devices/lab_wire.sym} 1880 -360 0 0 {name=l7 sig_type=std_logic lab=XS4}
C {devices/lab_pin.sym} 1700 -235 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {devices/lab_wire.sym} 2330 -330 0 0 {name=l9 sig_type=std_logic lab=VBC}
C {devices/lab_wire.sym} -80 -420 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 150 -15 0 1 {name=l11 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 280 -15 0 1 {name=l12 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 410 -15 0 1 {name=l13 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 540 -15 0 1 {name=l14 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 200 30 0 0 {name=l15 sig_type=std_logic lab=XN}
C {devices/lab_wire.sym} 2530 -360 0 0 {name=l16 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 2550 -235 0 1 {name=l17 sig_type=std_logic lab=VDDA}
C {devices/ipin.sym} -560 380 0 0 {name=p_PDB lab=PDB}
T {POWER-DOWN} -40 380 0 0 0.45 0.45 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 520 0 0 {name=MPDP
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
N 120 490 120 470 {lab=VDDA}
C {devices/lab_pin.sym} 120 470 0 1 {name=l901 sig_type=std_logic lab=VDDA}
N 80 520 60 520 {lab=PDB}
C {devices/lab_pin.sym} 60 520 0 0 {name=l902 sig_type=std_logic lab=PDB}
N 120 550 120 570 {lab=VBP}
C {devices/lab_pin.sym} 120 570 0 1 {name=l903 sig_type=std_logic lab=VBP}
N 120 520 160 520 {lab=VDDA}
C {devices/lab_pin.sym} 160 520 0 1 {name=l904 sig_type=std_logic lab=VDDA}
T {VBP to VDDA: the
row's sources off} 300 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=MPDC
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
N 620 490 620 470 {lab=VDDA}
C {devices/lab_pin.sym} 620 470 0 1 {name=l905 sig_type=std_logic lab=VDDA}
N 580 520 560 520 {lab=PDB}
C {devices/lab_pin.sym} 560 520 0 0 {name=l906 sig_type=std_logic lab=PDB}
N 620 550 620 570 {lab=VBC}
C {devices/lab_pin.sym} 620 570 0 1 {name=l907 sig_type=std_logic lab=VBC}
N 620 520 660 520 {lab=VDDA}
C {devices/lab_pin.sym} 660 520 0 1 {name=l908 sig_type=std_logic lab=VDDA}
T {VBC to VDDA: the
cascodes off too} 800 500 0 0 0.2 0.2 {}
