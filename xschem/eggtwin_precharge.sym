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
L 4 -100 60 100 60 {}
L 4 -100 -20 -100 60 {}
L 4 100 -20 100 60 {}
B 5 117.5 -2.5 122.5 2.5 {name=BL dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=BLB dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=PREB dir=in}
B 5 117.5 37.5 122.5 42.5 {name=VDD dir=inout}
L 4 100 0 120 0 {}
T {BL} 95 -6 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
T {BLB} 95 14 0 1 0.2 0.2 {}
L 4 -120 0 -100 0 {}
T {PREB} -95 -6 0 0 0.2 0.2 {}
L 4 100 40 120 40 {}
T {VDD} 95 34 0 1 0.2 0.2 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -60 0 0 0.2 0.2 {}
