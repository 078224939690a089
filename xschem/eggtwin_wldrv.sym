v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 60 80 60 {}
L 4 -80 -20 -80 60 {}
L 4 80 -20 80 60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=RWLB dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=WSELB dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=WL dir=out}
B 5 97.5 17.5 102.5 22.5 {name=VDD dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
L 4 -100 0 -80 0 {}
T {RWLB} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {WSELB} -75 14 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {WL} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {VDD} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {VSS} 75 34 0 1 0.2 0.2 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -60 0 0 0.2 0.2 {}
