v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 100 100 100 {}
L 4 -100 -20 -100 100 {}
L 4 100 -20 100 100 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=CK dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=CKB dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=D dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=Q dir=out}
B 5 117.5 57.5 122.5 62.5 {name=VDD dir=inout}
B 5 117.5 77.5 122.5 82.5 {name=VSS dir=inout}
L 4 -120 0 -100 0 {}
T {CK} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {CKB} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
T {D} -95 34 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
T {Q} 95 -6 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
T {VDD} 95 54 0 1 0.2 0.2 {}
L 4 100 80 120 80 {}
T {VSS} 95 74 0 1 0.2 0.2 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -60 0 0 0.2 0.2 {}
