v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -22.5 -202.5 -17.5 -197.5 {name=VDDA dir=inout}
B 5 -22.5 197.5 -17.5 202.5 {name=VSSA dir=inout}
B 5 17.5 -202.5 22.5 -197.5 {name=VDDL dir=inout}
B 5 17.5 197.5 22.5 202.5 {name=VSSD dir=inout}
B 5 -122.5 -142.5 -117.5 -137.5 {name=VBPREF dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VBCREF dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=TRIM0 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=TRIM1 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=TRIM2 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=TRIM3 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=TRIM4 dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=TRIM5 dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=VBN dir=out}
B 5 117.5 17.5 122.5 22.5 {name=VBNC dir=out}
B 5 117.5 137.5 122.5 142.5 {name=PD dir=in}
L 4 -100 -180 100 -180 {}
L 4 100 -180 100 180 {}
L 4 100 180 -100 180 {}
L 4 -100 180 -100 -180 {}
L 4 -20 -200 -20 -180 {}
T {VDDA} -20 -176 0 0 0.2 0.2 {hcenter=true}
L 4 20 -200 20 -180 {}
T {VDDL} 20 -176 0 0 0.2 0.2 {hcenter=true}
L 4 -20 180 -20 200 {}
T {VSSA} -20 164 0 0 0.2 0.2 {hcenter=true}
L 4 20 180 20 200 {}
T {VSSD} 20 164 0 0 0.2 0.2 {hcenter=true}
L 4 -120 -140 -100 -140 {}
T {VBPREF} -95 -146 0 0 0.2 0.2 {}
L 4 -120 -100 -100 -100 {}
T {VBCREF} -95 -106 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
T {TRIM0} -95 -66 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
T {TRIM1} -95 -26 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {TRIM2} -95 14 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
T {TRIM3} -95 54 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
T {TRIM4} -95 94 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
T {TRIM5} -95 134 0 0 0.2 0.2 {}
L 4 100 -20 120 -20 {}
T {VBN} 95 -26 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
T {VBNC} 95 14 0 1 0.2 0.2 {}
L 4 100 140 120 140 {}
T {PD} 95 134 0 1 0.2 0.2 {}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 100 -194 0 1 0.2 0.2 {}
