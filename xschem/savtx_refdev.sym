v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDA dir=inout}
L 4 0 -80 0 -60 {}
T {VDDA} 0 -56 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 77.5 2.5 82.5 {name=VSSA dir=inout}
L 4 0 60 0 80 {}
T {VSSA} 0 44 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VBPREF dir=in}
L 4 -120 -20 -100 -20 {}
T {VBPREF} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=RSET dir=inout}
L 4 -120 20 -100 20 {}
T {RSET} -95 14 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=VBCREF dir=out}
L 4 100 0 120 0 {}
T {VBCREF} 95 -6 0 1 0.2 0.2 {}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 100 -74 0 1 0.2 0.2 {}
