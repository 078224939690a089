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
L 4 -80 320 80 320 {}
L 4 -80 -20 -80 320 {}
L 4 80 -20 80 320 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=A1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=A0 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=WLEN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=WSELB0 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=WSELB1 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=WSELB2 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=WSELB3 dir=out}
B 5 97.5 77.5 102.5 82.5 {name=DSELB dir=out}
B 5 97.5 97.5 102.5 102.5 {name=CSEL0 dir=out}
B 5 97.5 117.5 102.5 122.5 {name=CSEL1 dir=out}
B 5 97.5 137.5 102.5 142.5 {name=CSEL2 dir=out}
B 5 97.5 157.5 102.5 162.5 {name=CSEL3 dir=out}
B 5 97.5 177.5 102.5 182.5 {name=CSELB0 dir=out}
B 5 97.5 197.5 102.5 202.5 {name=CSELB1 dir=out}
B 5 97.5 217.5 102.5 222.5 {name=CSELB2 dir=out}
B 5 97.5 237.5 102.5 242.5 {name=CSELB3 dir=out}
B 5 97.5 257.5 102.5 262.5 {name=CHN dir=in}
B 5 97.5 277.5 102.5 282.5 {name=VDD dir=inout}
B 5 97.5 297.5 102.5 302.5 {name=VSS dir=inout}
L 4 -100 0 -80 0 {}
T {A1} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {A0} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {WLEN} -75 34 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {WSELB0} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {WSELB1} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {WSELB2} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {WSELB3} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
T {DSELB} 75 74 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
T {CSEL0} 75 94 0 1 0.2 0.2 {}
L 4 80 120 100 120 {}
T {CSEL1} 75 114 0 1 0.2 0.2 {}
L 4 80 140 100 140 {}
T {CSEL2} 75 134 0 1 0.2 0.2 {}
L 4 80 160 100 160 {}
T {CSEL3} 75 154 0 1 0.2 0.2 {}
L 4 80 180 100 180 {}
T {CSELB0} 75 174 0 1 0.2 0.2 {}
L 4 80 200 100 200 {}
T {CSELB1} 75 194 0 1 0.2 0.2 {}
L 4 80 220 100 220 {}
T {CSELB2} 75 214 0 1 0.2 0.2 {}
L 4 80 240 100 240 {}
T {CSELB3} 75 234 0 1 0.2 0.2 {}
L 4 80 260 100 260 {}
T {CHN} 75 254 0 1 0.2 0.2 {}
L 4 80 280 100 280 {}
T {VDD} 75 274 0 1 0.2 0.2 {}
L 4 80 300 100 300 {}
T {VSS} 75 294 0 1 0.2 0.2 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -60 0 0 0.2 0.2 {}
