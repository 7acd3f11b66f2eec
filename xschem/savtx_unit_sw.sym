v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
B 5 -42.5 -122.5 -37.5 -117.5 {name=VDDL dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSSD dir=inout}
B 5 37.5 -122.5 42.5 -117.5 {name=VSWH dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=CLKL dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=RA dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=RB dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=CB dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=S dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=OUTP dir=inout}
B 5 137.5 37.5 142.5 42.5 {name=OUTN dir=inout}
L 4 -40 -120 -40 -100 {}
T {VDDL} -40 -96 0 0 0.2 0.2 {hcenter=true}
L 4 0 100 0 120 {}
T {VSSD} 0 84 0 0 0.2 0.2 {hcenter=true}
L 4 40 -120 40 -100 {}
T {VSWH} 40 -96 0 0 0.2 0.2 {hcenter=true}
L 4 -140 -60 -120 -60 {}
T {CLKL} -115 -66 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
T {RA} -115 -26 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
T {RB} -115 14 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
T {CB} -115 54 0 0 0.2 0.2 {}
L 4 120 -40 140 -40 {}
T {S} 115 -46 0 1 0.2 0.2 {}
L 4 120 0 140 0 {}
T {OUTP} 115 -6 0 1 0.2 0.2 {}
L 4 120 40 140 40 {}
T {OUTN} 115 34 0 1 0.2 0.2 {}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 120 -114 0 1 0.2 0.2 {}
