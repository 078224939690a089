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
L 4 -80 380 80 380 {}
L 4 -80 -20 -80 380 {}
L 4 80 -20 80 380 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CLK dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=CE dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=WE dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=CL dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=A5 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=A4 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=A3 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=A2 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=A1 dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=A0 dir=in}
B 5 -102.5 197.5 -97.5 202.5 {name=D3 dir=in}
B 5 -102.5 217.5 -97.5 222.5 {name=D2 dir=in}
B 5 -102.5 237.5 -97.5 242.5 {name=D1 dir=in}
B 5 -102.5 257.5 -97.5 262.5 {name=D0 dir=in}
B 5 -102.5 277.5 -97.5 282.5 {name=WLD dir=in}
B 5 -102.5 297.5 -97.5 302.5 {name=CHN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=RA5 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=RA4 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=RA3 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=RA2 dir=out}
B 5 97.5 77.5 102.5 82.5 {name=RA1 dir=out}
B 5 97.5 97.5 102.5 102.5 {name=RA0 dir=out}
B 5 97.5 117.5 102.5 122.5 {name=RWE dir=out}
B 5 97.5 137.5 102.5 142.5 {name=RD3 dir=out}
B 5 97.5 157.5 102.5 162.5 {name=RD2 dir=out}
B 5 97.5 177.5 102.5 182.5 {name=RD1 dir=out}
B 5 97.5 197.5 102.5 202.5 {name=RD0 dir=out}
B 5 97.5 217.5 102.5 222.5 {name=CLI dir=out}
B 5 97.5 237.5 102.5 242.5 {name=WLEN dir=out}
B 5 97.5 257.5 102.5 262.5 {name=WEN dir=out}
B 5 97.5 277.5 102.5 282.5 {name=PREB dir=out}
B 5 97.5 297.5 102.5 302.5 {name=SAE dir=out}
B 5 97.5 317.5 102.5 322.5 {name=RDQB dir=out}
B 5 97.5 337.5 102.5 342.5 {name=VDD dir=inout}
B 5 97.5 357.5 102.5 362.5 {name=VSS dir=inout}
L 4 -100 0 -80 0 {}
T {CLK} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {CE} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {WE} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {CL} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
T {A5} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
T {A4} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
T {A3} -75 114 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
T {A2} -75 134 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
T {A1} -75 154 0 0 0.2 0.2 {}
L 4 -100 180 -80 180 {}
T {A0} -75 174 0 0 0.2 0.2 {}
L 4 -100 200 -80 200 {}
T {D3} -75 194 0 0 0.2 0.2 {}
L 4 -100 220 -80 220 {}
T {D2} -75 214 0 0 0.2 0.2 {}
L 4 -100 240 -80 240 {}
T {D1} -75 234 0 0 0.2 0.2 {}
L 4 -100 260 -80 260 {}
T {D0} -75 254 0 0 0.2 0.2 {}
L 4 -100 280 -80 280 {}
T {WLD} -75 274 0 0 0.2 0.2 {}
L 4 -100 300 -80 300 {}
T {CHN} -75 294 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {RA5} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {RA4} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {RA3} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {RA2} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
T {RA1} 75 74 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
T {RA0} 75 94 0 1 0.2 0.2 {}
L 4 80 120 100 120 {}
T {RWE} 75 114 0 1 0.2 0.2 {}
L 4 80 140 100 140 {}
T {RD3} 75 134 0 1 0.2 0.2 {}
L 4 80 160 100 160 {}
T {RD2} 75 154 0 1 0.2 0.2 {}
L 4 80 180 100 180 {}
T {RD1} 75 174 0 1 0.2 0.2 {}
L 4 80 200 100 200 {}
T {RD0} 75 194 0 1 0.2 0.2 {}
L 4 80 220 100 220 {}
T {CLI} 75 214 0 1 0.2 0.2 {}
L 4 80 240 100 240 {}
T {WLEN} 75 234 0 1 0.2 0.2 {}
L 4 80 260 100 260 {}
T {WEN} 75 254 0 1 0.2 0.2 {}
L 4 80 280 100 280 {}
T {PREB} 75 274 0 1 0.2 0.2 {}
L 4 80 300 100 300 {}
T {SAE} 75 294 0 1 0.2 0.2 {}
L 4 80 320 100 320 {}
T {RDQB} 75 314 0 1 0.2 0.2 {}
L 4 80 340 100 340 {}
T {VDD} 75 334 0 1 0.2 0.2 {}
L 4 80 360 100 360 {}
T {VSS} 75 354 0 1 0.2 0.2 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -60 0 0 0.2 0.2 {}
