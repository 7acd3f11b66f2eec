v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK} -440 -880 0 0 0.45 0.45 {}
T {LATCH} 60 -880 0 0 0.45 0.45 {}
T {DRIVERS} 1400 -880 0 0 0.45 0.45 {}
T {SWITCHES} 2440 -880 0 0 0.45 0.45 {}
T {Minimum size, since it
drives only the two CLKB
gates of this cell.} -190 -630 0 0 0.2 0.2 {}
T {Minimum size, as MCP.} -190 -460 0 0 0.2 0.2 {}
T {MP3: 0.84 um. QB
charges through MP3
or MP4, MP2 and MP1
in series at turn-off,
which at 0.42 um took
the drawn cell 1.45 ns
from CLKL at ss_cold.} 150 -500 0 0 0.2 0.2 {}
T {MP4 and MP2: as MP3.} 330 -380 0 0 0.2 0.2 {}
T {MP1: as MP3. The clocked
device sits next to QB, so
inputs that change after
closing share no charge
with QB.} 690 -600 0 0 0.2 0.2 {}
T {MN1: 0.84 um, next to QB
as MP1. With only the PMOS
stack widened, turning on
through MN1, MN3 and MN4
became the slower edge.
MN2, MN3 and MN4 as MN1.} 690 -40 0 0 0.2 0.2 {}
T {MP5: minimum size,
since Q drives only
small gates: MPDP,
MNDP, MNUN and the
feedback pair.} 930 -600 0 0 0.2 0.2 {}
T {MN5: minimum size,
as MP5.} 930 -40 0 0 0.2 0.2 {}
T {MP6: minimum size, since the clocked
feedback only holds QB while CLKL is
high. MP7, MN7 and MN6 as MP6.} 1210 -660 0 0 0.2 0.2 {}
T {MPDP: standard Vt keeper that only
completes the off level at VSWH. At
low VSWH it is too weak to run ahead
of MNUP.} 1490 -760 0 0 0.2 0.2 {}
T {MNUP: source follower from VSWH. QB
starts it together with the fall of
GN, so the two gate edges begin at
once. It loses drive as GP rises,
which keeps the rise slower than the
fall.} 1490 -670 0 0 0.2 0.2 {}
T {MNDP: full VDDL gate drive
makes the falling (turn-on)
edge the fast one.} 1490 50 0 0 0.2 0.2 {}
T {MPDN: keeper, as MPDP.} 1990 -760 0 0 0.2 0.2 {}
T {MNUN: follower started by Q together
with the fall of GP, as MNUP.} 1990 -700 0 0 0.2 0.2 {}
T {MNDN: fast falling edge, as
MNDP.} 1990 50 0 0 0.2 0.2 {}
T {MSP: switch size fixed for the
array, body at S. On for a
cell that is on.} 2480 -40 0 0 0.2 0.2 {}
T {MSN: on for a cell that is
off, as MSP.} 2480 40 0 0 0.2 0.2 {}
N -480 -780 2240 -780 {lab=VSWH}
N -480 -700 1260 -700 {lab=VDDL}
N -480 220 2780 220 {lab=VSSD}
N -280 -700 -280 -630 {lab=VDDL}
N -280 -600 -260 -600 {lab=VDDL}
N -260 -630 -260 -600 {lab=VDDL}
N -280 -630 -260 -630 {lab=VDDL}
N -280 -410 -280 220 {lab=VSSD}
N -280 -440 -260 -440 {lab=VSSD}
N -260 -440 -260 -410 {lab=VSSD}
N -280 -410 -260 -410 {lab=VSSD}
N -320 -600 -320 -440 {lab=CLKL}
N -480 -520 -320 -520 {lab=CLKL}
N -280 -570 -280 -470 {lab=CLKB}
N -280 -520 -200 -520 {lab=CLKB}
N 20 -380 100 -380 {lab=RA}
N 20 -320 460 -320 {lab=RB}
N 20 -260 280 -260 {lab=CB}
N 100 -600 100 0 {lab=RA}
N 280 -600 280 120 {lab=CB}
N 460 -440 460 0 {lab=RB}
N 140 -700 140 -630 {lab=VDDL}
N 140 -600 160 -600 {lab=VDDL}
N 160 -630 160 -600 {lab=VDDL}
N 140 -630 160 -630 {lab=VDDL}
N 140 -570 140 -520 {lab=P2}
N 320 -700 320 -630 {lab=VDDL}
N 320 -600 340 -600 {lab=VDDL}
N 340 -630 340 -600 {lab=VDDL}
N 320 -630 340 -630 {lab=VDDL}
N 320 -570 320 -520 {lab=P2}
N 500 -520 500 -470 {lab=P2}
N 140 -520 320 -520 {lab=P2}
N 320 -520 500 -520 {lab=P2}
N 500 -440 520 -440 {lab=VDDL}
N 520 -440 520 -400 {lab=VDDL}
N 500 -410 500 -380 {lab=P1}
N 500 -380 680 -380 {lab=P1}
N 680 -380 680 -350 {lab=P1}
N 680 -320 700 -320 {lab=VDDL}
N 700 -320 700 -280 {lab=VDDL}
N 680 -290 680 -190 {lab=QB}
N 680 -160 700 -160 {lab=VSSD}
N 700 -160 700 -115 {lab=VSSD}
N 680 -130 680 -80 {lab=N1}
N 500 -80 500 -30 {lab=N1}
N 140 -80 140 -30 {lab=N1}
N 140 -80 500 -80 {lab=N1}
N 500 -80 680 -80 {lab=N1}
N 140 30 140 90 {lab=N2}
N 140 90 320 90 {lab=N2}
N 140 0 160 0 {lab=VSSD}
N 160 0 160 45 {lab=VSSD}
N 500 30 500 220 {lab=VSSD}
N 500 0 520 0 {lab=VSSD}
N 520 0 520 30 {lab=VSSD}
N 500 30 520 30 {lab=VSSD}
N 320 150 320 220 {lab=VSSD}
N 320 120 340 120 {lab=VSSD}
N 340 120 340 150 {lab=VSSD}
N 320 150 340 150 {lab=VSSD}
N 880 -320 880 -160 {lab=QB}
N 920 -700 920 -350 {lab=VDDL}
N 920 -320 940 -320 {lab=VDDL}
N 940 -350 940 -320 {lab=VDDL}
N 920 -350 940 -350 {lab=VDDL}
N 920 -130 920 220 {lab=VSSD}
N 920 -160 940 -160 {lab=VSSD}
N 940 -160 940 -130 {lab=VSSD}
N 920 -130 940 -130 {lab=VSSD}
N 920 -290 920 -190 {lab=Q}
N 1200 -700 1200 -470 {lab=VDDL}
N 1200 -440 1220 -440 {lab=VDDL}
N 1220 -470 1220 -440 {lab=VDDL}
N 1200 -470 1220 -470 {lab=VDDL}
N 1200 -410 1200 -350 {lab=P3}
N 1200 -320 1220 -320 {lab=VDDL}
N 1220 -320 1220 -280 {lab=VDDL}
N 1200 -290 1200 -190 {lab=QB}
N 1200 -160 1220 -160 {lab=VSSD}
N 1220 -160 1220 -115 {lab=VSSD}
N 1200 -130 1200 -30 {lab=N3}
N 1200 30 1200 220 {lab=VSSD}
N 1200 0 1220 0 {lab=VSSD}
N 1220 0 1220 30 {lab=VSSD}
N 1200 30 1220 30 {lab=VSSD}
N 1060 -440 1160 -440 {lab=Q}
N 1060 -440 1060 0 {lab=Q}
N 1060 0 1160 0 {lab=Q}
N 680 -250 880 -250 {lab=QB}
N 880 -250 1200 -250 {lab=QB}
N 1200 -250 1780 -250 {lab=QB}
N 1780 -250 1940 -250 {lab=QB}
N 920 -210 1060 -210 {lab=Q}
N 1060 -210 1440 -210 {lab=Q}
N 1480 -780 1480 -470 {lab=VSWH}
N 1480 -440 1500 -440 {lab=VSWH}
N 1500 -470 1500 -440 {lab=VSWH}
N 1480 -470 1500 -470 {lab=VSWH}
N 1440 -440 1440 0 {lab=Q}
N 1480 -410 1480 -30 {lab=GP}
N 1480 30 1480 220 {lab=VSSD}
N 1480 0 1500 0 {lab=VSSD}
N 1500 0 1500 30 {lab=VSSD}
N 1480 30 1500 30 {lab=VSSD}
N 1740 -780 1740 -470 {lab=VSWH}
N 1740 -410 1740 -350 {lab=GP}
N 1480 -350 1740 -350 {lab=GP}
N 1780 -440 1780 -250 {lab=QB}
N 1720 -440 1740 -440 {lab=VSSD}
N 1720 -440 1720 -395 {lab=VSSD}
N 1980 -780 1980 -470 {lab=VSWH}
N 1980 -440 2000 -440 {lab=VSWH}
N 2000 -470 2000 -440 {lab=VSWH}
N 1980 -470 2000 -470 {lab=VSWH}
N 1940 -440 1940 0 {lab=QB}
N 1980 -410 1980 -30 {lab=GN}
N 1980 30 1980 220 {lab=VSSD}
N 1980 0 2000 0 {lab=VSSD}
N 2000 0 2000 30 {lab=VSSD}
N 1980 30 2000 30 {lab=VSSD}
N 2240 -780 2240 -470 {lab=VSWH}
N 2240 -410 2240 -350 {lab=GN}
N 1980 -350 2240 -350 {lab=GN}
N 1440 -150 2280 -150 {lab=Q}
N 2280 -440 2280 -150 {lab=Q}
N 2220 -440 2240 -440 {lab=VSSD}
N 2220 -440 2220 -395 {lab=VSSD}
N 2520 -300 2520 -230 {lab=S}
N 2520 -200 2540 -200 {lab=S}
N 2540 -230 2540 -200 {lab=S}
N 2520 -230 2540 -230 {lab=S}
N 2720 -300 2720 -230 {lab=S}
N 2700 -200 2720 -200 {lab=S}
N 2700 -230 2700 -200 {lab=S}
N 2700 -230 2720 -230 {lab=S}
N 2520 -300 2920 -300 {lab=S}
N 2520 -170 2520 -100 {lab=OUTP}
N 2520 -100 2920 -100 {lab=OUTP}
N 2720 -170 2920 -170 {lab=OUTN}
C {devices/iopin.sym} -480 -700 0 1 {name=p_VDDL lab=VDDL}
C {devices/iopin.sym} -480 220 0 1 {name=p_VSSD lab=VSSD}
C {devices/iopin.sym} -480 -780 0 1 {name=p_VSWH lab=VSWH}
C {devices/ipin.sym} -480 -520 0 0 {name=p_CLKL lab=CLKL}
C {devices/ipin.sym} 20 -380 0 0 {name=p_RA lab=RA}
C {devices/ipin.sym} 20 -320 0 0 {name=p_RB lab=RB}
C {devices/ipin.sym} 20 -260 0 0 {name=p_CB lab=CB}
C {devices/iopin.sym} 2920 -300 0 0 {name=p_S lab=S}
C {devices/iopin.sym} 2920 -100 0 0 {name=p_OUTP lab=OUTP}
C {devices/iopin.sym} 2920 -170 0 0 {name=p_OUTN lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} -300 -600 0 0 {name=MCP
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} -300 -440 0 0 {name=MCN
W=0.42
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
C {sky130_fd_pr/pfet_01v8.sym} 120 -600 0 0 {name=MP3
W=0.84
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MP4
W=0.84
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
C {sky130_fd_pr/pfet_01v8.sym} 480 -440 0 0 {name=MP2
W=0.84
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
C {sky130_fd_pr/pfet_01v8.sym} 660 -320 0 0 {name=MP1
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 660 -160 0 0 {name=MN1
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 120 0 0 0 {name=MN3
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MN2
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=MN4
W=0.84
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
C {sky130_fd_pr/pfet_01v8.sym} 900 -320 0 0 {name=MP5
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 900 -160 0 0 {name=MN5
W=0.42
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
C {sky130_fd_pr/pfet_01v8.sym} 1180 -440 0 0 {name=MP6
W=0.42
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
C {sky130_fd_pr/pfet_01v8.sym} 1180 -320 0 0 {name=MP7
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 1180 -160 0 0 {name=MN7
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 1180 0 0 0 {name=MN6
W=0.42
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
C {sky130_fd_pr/pfet_01v8.sym} 1460 -440 0 0 {name=MPDP
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 0 {name=MNDP
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 1760 -440 0 1 {name=MNUP
W=0.42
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
C {sky130_fd_pr/pfet_01v8.sym} 1960 -440 0 0 {name=MPDN
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 1960 0 0 0 {name=MNDN
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 2260 -440 0 1 {name=MNUN
W=0.42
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -200 0 0 {name=MSP
W=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2740 -200 0 1 {name=MSN
W=2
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
C {devices/lab_pin.sym} -200 -520 0 1 {name=l1 sig_type=std_logic lab=CLKB}
C {devices/lab_wire.sym} 390 -520 0 0 {name=l2 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l3 sig_type=std_logic lab=VDDL}
C {devices/lab_wire.sym} 640 -380 0 0 {name=l4 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 640 -320 0 0 {name=l5 sig_type=std_logic lab=CLKL}
C {devices/lab_pin.sym} 700 -280 0 1 {name=l6 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 640 -160 0 0 {name=l7 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 700 -115 0 1 {name=l8 sig_type=std_logic lab=VSSD}
C {devices/lab_wire.sym} 210 -80 0 0 {name=l9 sig_type=std_logic lab=N1}
C {devices/lab_wire.sym} 210 90 0 0 {name=l10 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 160 45 0 1 {name=l11 sig_type=std_logic lab=VSSD}
C {devices/lab_wire.sym} 1200 -380 0 0 {name=l12 sig_type=std_logic lab=P3}
C {devices/lab_pin.sym} 1160 -320 0 0 {name=l13 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l14 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1160 -160 0 0 {name=l15 sig_type=std_logic lab=CLKL}
C {devices/lab_pin.sym} 1220 -115 0 1 {name=l16 sig_type=std_logic lab=VSSD}
C {devices/lab_wire.sym} 1200 -80 0 0 {name=l17 sig_type=std_logic lab=N3}
C {devices/lab_wire.sym} 740 -250 0 0 {name=l18 sig_type=std_logic lab=QB}
C {devices/lab_wire.sym} 980 -210 0 0 {name=l19 sig_type=std_logic lab=Q}
C {devices/lab_wire.sym} 1480 -100 0 0 {name=l20 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1720 -395 0 0 {name=l21 sig_type=std_logic lab=VSSD}
C {devices/lab_wire.sym} 1980 -100 0 0 {name=l22 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 2220 -395 0 0 {name=l23 sig_type=std_logic lab=VSSD}
C {devices/lab_pin.sym} 2480 -200 0 0 {name=l24 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 2760 -200 0 1 {name=l25 sig_type=std_logic lab=GN}
