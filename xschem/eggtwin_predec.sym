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
L 4 -90 360 90 360 {}
L 4 -90 -20 -90 360 {}
L 4 90 -20 90 360 {}
B 5 -112.5 -2.5 -107.5 2.5 {name=A5 dir=in}
B 5 -112.5 17.5 -107.5 22.5 {name=A4 dir=in}
B 5 -112.5 37.5 -107.5 42.5 {name=A3 dir=in}
B 5 -112.5 57.5 -107.5 62.5 {name=A2 dir=in}
B 5 -112.5 77.5 -107.5 82.5 {name=CL dir=in}
B 5 -112.5 97.5 -107.5 102.5 {name=WE dir=in}
B 5 107.5 -2.5 112.5 2.5 {name=RWLB0 dir=out}
B 5 107.5 17.5 112.5 22.5 {name=RWLB1 dir=out}
B 5 107.5 37.5 112.5 42.5 {name=RWLB2 dir=out}
B 5 107.5 57.5 112.5 62.5 {name=RWLB3 dir=out}
B 5 107.5 77.5 112.5 82.5 {name=RWLB4 dir=out}
B 5 107.5 97.5 112.5 102.5 {name=RWLB5 dir=out}
B 5 107.5 117.5 112.5 122.5 {name=RWLB6 dir=out}
B 5 107.5 137.5 112.5 142.5 {name=RWLB7 dir=out}
B 5 107.5 157.5 112.5 162.5 {name=RWLB8 dir=out}
B 5 107.5 177.5 112.5 182.5 {name=RWLB9 dir=out}
B 5 107.5 197.5 112.5 202.5 {name=RWLB10 dir=out}
B 5 107.5 217.5 112.5 222.5 {name=RWLB11 dir=out}
B 5 107.5 237.5 112.5 242.5 {name=RWLB12 dir=out}
B 5 107.5 257.5 112.5 262.5 {name=RWLB13 dir=out}
B 5 107.5 277.5 112.5 282.5 {name=RWLB14 dir=out}
B 5 107.5 297.5 112.5 302.5 {name=RWLB15 dir=out}
B 5 107.5 317.5 112.5 322.5 {name=VDD dir=inout}
B 5 107.5 337.5 112.5 342.5 {name=VSS dir=inout}
L 4 -110 0 -90 0 {}
T {A5} -85 -6 0 0 0.2 0.2 {}
L 4 -110 20 -90 20 {}
T {A4} -85 14 0 0 0.2 0.2 {}
L 4 -110 40 -90 40 {}
T {A3} -85 34 0 0 0.2 0.2 {}
L 4 -110 60 -90 60 {}
T {A2} -85 54 0 0 0.2 0.2 {}
L 4 -110 80 -90 80 {}
T {CL} -85 74 0 0 0.2 0.2 {}
L 4 -110 100 -90 100 {}
T {WE} -85 94 0 0 0.2 0.2 {}
L 4 90 0 110 0 {}
T {RWLB0} 85 -6 0 1 0.2 0.2 {}
L 4 90 20 110 20 {}
T {RWLB1} 85 14 0 1 0.2 0.2 {}
L 4 90 40 110 40 {}
T {RWLB2} 85 34 0 1 0.2 0.2 {}
L 4 90 60 110 60 {}
T {RWLB3} 85 54 0 1 0.2 0.2 {}
L 4 90 80 110 80 {}
T {RWLB4} 85 74 0 1 0.2 0.2 {}
L 4 90 100 110 100 {}
T {RWLB5} 85 94 0 1 0.2 0.2 {}
L 4 90 120 110 120 {}
T {RWLB6} 85 114 0 1 0.2 0.2 {}
L 4 90 140 110 140 {}
T {RWLB7} 85 134 0 1 0.2 0.2 {}
L 4 90 160 110 160 {}
T {RWLB8} 85 154 0 1 0.2 0.2 {}
L 4 90 180 110 180 {}
T {RWLB9} 85 174 0 1 0.2 0.2 {}
L 4 90 200 110 200 {}
T {RWLB10} 85 194 0 1 0.2 0.2 {}
L 4 90 220 110 220 {}
T {RWLB11} 85 214 0 1 0.2 0.2 {}
L 4 90 240 110 240 {}
T {RWLB12} 85 234 0 1 0.2 0.2 {}
L 4 90 260 110 260 {}
T {RWLB13} 85 254 0 1 0.2 0.2 {}
L 4 90 280 110 280 {}
T {RWLB14} 85 274 0 1 0.2 0.2 {}
L 4 90 300 110 300 {}
T {RWLB15} 85 294 0 1 0.2 0.2 {}
L 4 90 320 110 320 {}
T {VDD} 85 314 0 1 0.2 0.2 {}
L 4 90 340 110 340 {}
T {VSS} 85 334 0 1 0.2 0.2 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} -90 -60 0 0 0.2 0.2 {}
