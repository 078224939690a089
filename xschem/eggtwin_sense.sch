v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {eggtwin_sense: data-line precharge, StrongARM latch and output latch of one
slice. DL above DLB pulls ON1 low and sets Q = 1.} -200 -110 0 0 0.35 0.35 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=DL}
C {iopin.sym} 0 40 0 0 {name=p2 lab=DLB}
C {ipin.sym} 0 80 0 0 {name=p3 lab=SAE}
C {ipin.sym} 0 120 0 0 {name=p4 lab=PREB}
C {opin.sym} 0 160 0 0 {name=p5 lab=Q}
C {iopin.sym} 0 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} 0 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 280 40 0 0 {name=MPD1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 70 0 1 {name=l1 sig_type=std_logic lab=DL}
C {lab_pin.sym} 260 40 0 0 {name=l2 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 300 10 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 40 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {data-line precharge} 440 5 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 40 0 0 {name=MPD2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 70 0 1 {name=l5 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 1200 40 0 0 {name=l6 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 1240 10 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 40 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {data-line precharge} 1380 5 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 160 0 0 {name=MPDE L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 190 0 1 {name=l9 sig_type=std_logic lab=DL}
C {lab_pin.sym} 260 160 0 0 {name=l10 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 300 130 0 1 {name=l11 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 300 160 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {data-line equaliser} 440 125 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 160 0 0 {name=MT L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 130 0 1 {name=l13 sig_type=std_logic lab=T}
C {lab_pin.sym} 1200 160 0 0 {name=l14 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1240 190 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 160 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {tail: strong, so that the latch resolves within 1 ns at ss, 1.14 V} 1380 125 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 280 0 0 {name=MI1 L=0.3 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 250 0 1 {name=l17 sig_type=std_logic lab=A}
C {lab_pin.sym} 260 280 0 0 {name=l18 sig_type=std_logic lab=DL}
C {lab_pin.sym} 300 310 0 1 {name=l19 sig_type=std_logic lab=T}
C {lab_pin.sym} 300 280 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {input pair: 3/0.3 um (0.9 um2). The split that reads both values
(sa_offset, mean + 3 sigma of 30 samples at ss, 0 C, 1.14 V, Q judged
4.6 ns after SAE starts): 51.9 mV with this pair and the latch pairs at
1/0.15 and 0.84/0.15, 33.8 mV with the latch pairs below (the first sizes,
input 1.5/0.3, gave 64.9 mV with Q judged at 3.6 ns)} 440 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 280 0 0 {name=MI2 L=0.3 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 250 0 1 {name=l21 sig_type=std_logic lab=B}
C {lab_pin.sym} 1200 280 0 0 {name=l22 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 1240 310 0 1 {name=l23 sig_type=std_logic lab=T}
C {lab_pin.sym} 1240 280 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {input pair, as MI1} 1380 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 400 0 0 {name=MN1 L=0.3 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 370 0 1 {name=l25 sig_type=std_logic lab=ON1}
C {lab_pin.sym} 260 400 0 0 {name=l26 sig_type=std_logic lab=ON2}
C {lab_pin.sym} 300 430 0 1 {name=l27 sig_type=std_logic lab=A}
C {lab_pin.sym} 300 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {cross-coupled NMOS: 2/0.3 um; its mismatch, not the input pair's,
set most of the offset at minimum size} 440 365 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 400 0 0 {name=MN2 L=0.3 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 370 0 1 {name=l29 sig_type=std_logic lab=ON2}
C {lab_pin.sym} 1200 400 0 0 {name=l30 sig_type=std_logic lab=ON1}
C {lab_pin.sym} 1240 430 0 1 {name=l31 sig_type=std_logic lab=B}
C {lab_pin.sym} 1240 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {cross-coupled NMOS} 1380 365 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 520 0 0 {name=MP1 L=0.3 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 550 0 1 {name=l33 sig_type=std_logic lab=ON1}
C {lab_pin.sym} 260 520 0 0 {name=l34 sig_type=std_logic lab=ON2}
C {lab_pin.sym} 300 490 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 520 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {cross-coupled PMOS: 1.68/0.3 um, as the NMOS pair} 440 485 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 520 0 0 {name=MP2 L=0.3 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 550 0 1 {name=l37 sig_type=std_logic lab=ON2}
C {lab_pin.sym} 1200 520 0 0 {name=l38 sig_type=std_logic lab=ON1}
C {lab_pin.sym} 1240 490 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 520 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {cross-coupled PMOS} 1380 485 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 640 0 0 {name=MR1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 670 0 1 {name=l41 sig_type=std_logic lab=ON1}
C {lab_pin.sym} 260 640 0 0 {name=l42 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 300 610 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 640 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {output reset while SAE is low} 440 605 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 640 0 0 {name=MR2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 670 0 1 {name=l45 sig_type=std_logic lab=ON2}
C {lab_pin.sym} 1200 640 0 0 {name=l46 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1240 610 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 640 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {output reset} 1380 605 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 760 0 0 {name=MR3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 790 0 1 {name=l49 sig_type=std_logic lab=A}
C {lab_pin.sym} 260 760 0 0 {name=l50 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 300 730 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 760 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {inner-node reset, so that no charge is left from the last decision} 440 725 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 760 0 0 {name=MR4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 790 0 1 {name=l53 sig_type=std_logic lab=B}
C {lab_pin.sym} 1200 760 0 0 {name=l54 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1240 730 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 760 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {inner-node reset} 1380 725 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 880 0 0 {name=MIV1P L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 850 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 880 0 0 {name=l202 sig_type=std_logic lab=ON1}
C {lab_pin.sym} 300 910 0 1 {name=l203 sig_type=std_logic lab=O1}
C {lab_pin.sym} 300 880 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {SA output buffer: ON1 and ON2 each see one equal
inverter, whatever the output latch holds (a latch on them
directly loads the two sides unequally by its state: 20 mV
of offset toward the last value read, sa_offset at ss_cold)} 440 845 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 880 0 0 {name=MIV1N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 850 0 1 {name=l205 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1200 880 0 0 {name=l206 sig_type=std_logic lab=ON1}
C {lab_pin.sym} 1240 910 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 880 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {SA output buffer} 1380 845 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 1000 0 0 {name=MIV2P L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 970 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 1000 0 0 {name=l210 sig_type=std_logic lab=ON2}
C {lab_pin.sym} 300 1030 0 1 {name=l211 sig_type=std_logic lab=O2}
C {lab_pin.sym} 300 1000 0 1 {name=l212 sig_type=std_logic lab=VDD}
T {SA output buffer, as MIV1P} 440 965 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1000 0 0 {name=MIV2N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 970 0 1 {name=l213 sig_type=std_logic lab=O2}
C {lab_pin.sym} 1200 1000 0 0 {name=l214 sig_type=std_logic lab=ON2}
C {lab_pin.sym} 1240 1030 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 1000 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {SA output buffer} 1380 965 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 1120 0 0 {name=MLP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 1090 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 1120 0 0 {name=l218 sig_type=std_logic lab=O2}
C {lab_pin.sym} 300 1150 0 1 {name=l219 sig_type=std_logic lab=LA}
C {lab_pin.sym} 300 1120 0 1 {name=l220 sig_type=std_logic lab=VDD}
T {output latch: NOR set-reset latch set by the buffered SA
outputs, never by a delay. NOR 1 (L1 = Q): series PMOS} 440 1085 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1120 0 0 {name=MLP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1090 0 1 {name=l221 sig_type=std_logic lab=LA}
C {lab_pin.sym} 1200 1120 0 0 {name=l222 sig_type=std_logic lab=L2}
C {lab_pin.sym} 1240 1150 0 1 {name=l223 sig_type=std_logic lab=L1}
C {lab_pin.sym} 1240 1120 0 1 {name=l224 sig_type=std_logic lab=VDD}
T {NOR 1, series PMOS} 1380 1085 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 1240 0 0 {name=MLN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 1210 0 1 {name=l225 sig_type=std_logic lab=L1}
C {lab_pin.sym} 260 1240 0 0 {name=l226 sig_type=std_logic lab=O2}
C {lab_pin.sym} 300 1270 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 1240 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {NOR 1: O2 high (DLB above DL) clears L1} 440 1205 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1240 0 0 {name=MLN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1210 0 1 {name=l229 sig_type=std_logic lab=L1}
C {lab_pin.sym} 1200 1240 0 0 {name=l230 sig_type=std_logic lab=L2}
C {lab_pin.sym} 1240 1270 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 1240 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {NOR 1, hold} 1380 1205 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 1360 0 0 {name=MLP3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 1330 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 1360 0 0 {name=l234 sig_type=std_logic lab=O1}
C {lab_pin.sym} 300 1390 0 1 {name=l235 sig_type=std_logic lab=LB}
C {lab_pin.sym} 300 1360 0 1 {name=l236 sig_type=std_logic lab=VDD}
T {NOR 2: series PMOS} 440 1325 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1360 0 0 {name=MLP4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1330 0 1 {name=l237 sig_type=std_logic lab=LB}
C {lab_pin.sym} 1200 1360 0 0 {name=l238 sig_type=std_logic lab=L1}
C {lab_pin.sym} 1240 1390 0 1 {name=l239 sig_type=std_logic lab=L2}
C {lab_pin.sym} 1240 1360 0 1 {name=l240 sig_type=std_logic lab=VDD}
T {NOR 2, series PMOS} 1380 1325 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 1480 0 0 {name=MLN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 1450 0 1 {name=l241 sig_type=std_logic lab=L2}
C {lab_pin.sym} 260 1480 0 0 {name=l242 sig_type=std_logic lab=O1}
C {lab_pin.sym} 300 1510 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 1480 0 1 {name=l244 sig_type=std_logic lab=VSS}
T {NOR 2: O1 high (DL above DLB) clears L2} 440 1445 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1480 0 0 {name=MLN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1450 0 1 {name=l245 sig_type=std_logic lab=L2}
C {lab_pin.sym} 1200 1480 0 0 {name=l246 sig_type=std_logic lab=L1}
C {lab_pin.sym} 1240 1510 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 1480 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {NOR 2, hold} 1380 1445 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 1600 0 0 {name=MO1P L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 1630 0 1 {name=l89 sig_type=std_logic lab=QI}
C {lab_pin.sym} 260 1600 0 0 {name=l90 sig_type=std_logic lab=L1}
C {lab_pin.sym} 300 1570 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 1600 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {output buffer: two inverters into a kit flip-flop's D and 10 fF of wire
first stage} 440 1565 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1600 0 0 {name=MO1N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1570 0 1 {name=l93 sig_type=std_logic lab=QI}
C {lab_pin.sym} 1200 1600 0 0 {name=l94 sig_type=std_logic lab=L1}
C {lab_pin.sym} 1240 1630 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 1600 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {first stage} 1380 1565 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 1720 0 0 {name=MO2P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 1750 0 1 {name=l97 sig_type=std_logic lab=Q}
C {lab_pin.sym} 260 1720 0 0 {name=l98 sig_type=std_logic lab=QI}
C {lab_pin.sym} 300 1690 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 1720 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {output stage: 15 fF within 0.3 ns at ss} 440 1685 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1720 0 0 {name=MO2N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1690 0 1 {name=l101 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1200 1720 0 0 {name=l102 sig_type=std_logic lab=QI}
C {lab_pin.sym} 1240 1750 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 1720 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {output stage} 1380 1685 0 0 0.25 0.25 {}
