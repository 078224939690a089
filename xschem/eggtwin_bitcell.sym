v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -20 90 -20 {}
L 4 -90 140 90 140 {}
L 4 -90 -20 -90 140 {}
L 4 90 -20 90 140 {}
B 5 107.5 -2.5 112.5 2.5 {name=BL dir=inout}
B 5 107.5 17.5 112.5 22.5 {name=BLB dir=inout}
B 5 -112.5 -2.5 -107.5 2.5 {name=WL dir=in}
B 5 -112.5 17.5 -107.5 22.5 {name=CL dir=in}
B 5 107.5 37.5 112.5 42.5 {name=Q dir=inout}
B 5 107.5 57.5 112.5 62.5 {name=QB dir=inout}
B 5 107.5 77.5 112.5 82.5 {name=X dir=inout}
B 5 107.5 97.5 112.5 102.5 {name=VDD dir=inout}
B 5 107.5 117.5 112.5 122.5 {name=VSS dir=inout}
L 4 90 0 110 0 {}
T {BL} 85 -6 0 1 0.2 0.2 {}
L 4 90 20 110 20 {}
T {BLB} 85 14 0 1 0.2 0.2 {}
L 4 -110 0 -90 0 {}
T {WL} -85 -6 0 0 0.2 0.2 {}
L 4 -110 20 -90 20 {}
T {CL} -85 14 0 0 0.2 0.2 {}
L 4 90 40 110 40 {}
T {Q} 85 34 0 1 0.2 0.2 {}
L 4 90 60 110 60 {}
T {QB} 85 54 0 1 0.2 0.2 {}
L 4 90 80 110 80 {}
T {X} 85 74 0 1 0.2 0.2 {}
L 4 90 100 110 100 {}
T {VDD} 85 94 0 1 0.2 0.2 {}
L 4 90 120 110 120 {}
T {VSS} 85 114 0 1 0.2 0.2 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} -90 -60 0 0 0.2 0.2 {}
