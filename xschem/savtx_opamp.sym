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
B 5 -2.5 77.5 2.5 82.5 {name=VSSA dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=INP dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=INN dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out}
B 5 -62.5 77.5 -57.5 82.5 {name=PD dir=in}
B 5 57.5 77.5 62.5 82.5 {name=PDB dir=in}
L 4 0 -80 0 -60 {}
T {VDDA} 0 -56 0 0 0.2 0.2 {hcenter=true}
L 4 0 60 0 80 {}
T {VSSA} 0 44 0 0 0.2 0.2 {hcenter=true}
L 4 -120 -20 -100 -20 {}
T {INP} -95 -26 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {INN} -95 14 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
T {OUT} 95 -6 0 1 0.2 0.2 {}
L 4 -60 60 -60 80 {}
T {PD} -60 44 0 0 0.2 0.2 {hcenter=true}
L 4 60 60 60 80 {}
T {PDB} 60 44 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 100 -74 0 1 0.2 0.2 {}
