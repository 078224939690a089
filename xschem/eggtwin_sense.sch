v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {eggtwin_sense: data-line precharge, StrongARM latch and output latch of one
slice. DL above DLB pulls ON1 low and sets Q = 1.} 300 -60 0 0 0.35 0.35 {}
C {iopin.sym} 300 540 0 1 {name=p1 lab=DL}
C {iopin.sym} 300 900 0 1 {name=p2 lab=DLB}
C {ipin.sym} 820 680 0 0 {name=p3 lab=SAE}
C {ipin.sym} 340 720 0 0 {name=p4 lab=PREB}
C {opin.sym} 3420 370 0 0 {name=p5 lab=Q}
C {iopin.sym} 520 100 0 1 {name=p6 lab=VDD}
C {iopin.sym} 1000 780 1 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 620 2 1 {name=MPD1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 820 0 0 {name=MPD2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 660 720 2 1 {name=MPDE L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 680 0 0 {name=MT L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 540 0 0 {name=MI1 L=0.3 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 540 0 1 {name=MI2 L=0.3 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 360 0 1 {name=MN1 L=0.3 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 360 0 0 {name=MN2 L=0.3 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 1 {name=MP1 L=0.3 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=MP2 L=0.3 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 680 200 0 0 {name=MR1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1320 200 0 1 {name=MR2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 450 0 0 {name=MR3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1260 450 0 1 {name=MR4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2060 200 0 0 {name=MIV1P L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2060 340 0 0 {name=MIV1N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2060 500 0 0 {name=MIV2P L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2060 640 0 0 {name=MIV2N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2760 200 0 0 {name=MLP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2760 320 0 0 {name=MLP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 480 0 1 {name=MLN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2760 480 0 0 {name=MLN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2300 200 0 0 {name=MLP3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2300 320 0 0 {name=MLP4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2540 480 0 1 {name=MLN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 480 0 0 {name=MLN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3100 300 0 0 {name=MO1P L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3100 440 0 0 {name=MO1N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3310 300 0 0 {name=MO2P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3310 440 0 0 {name=MO2N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 670 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 620 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 720 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 770 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 820 0 1 {name=l5 sig_type=std_logic lab=VDD}
T {MPD1, MPD2 data-line precharge, MPDE data-line equaliser, while PREB is low} 300 940 0 0 0.25 0.25 {}
C {lab_pin.sym} 640 200 0 0 {name=l6 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1360 200 0 1 {name=l7 sig_type=std_logic lab=SAE}
C {lab_wire.sym} 780 270 0 0 {name=lw8 sig_type=std_logic lab=ON1}
C {lab_wire.sym} 1250 290 0 0 {name=lw9 sig_type=std_logic lab=ON2}
C {lab_pin.sym} 820 360 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 360 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 400 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 450 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 450 0 0 {name=l12 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1240 400 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 450 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 450 0 1 {name=l15 sig_type=std_logic lab=SAE}
C {lab_wire.sym} 860 480 0 0 {name=lw18 sig_type=std_logic lab=A}
C {lab_wire.sym} 1125 480 0 0 {name=lw19 sig_type=std_logic lab=B}
C {lab_pin.sym} 940 540 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 540 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 960 600 0 0 {name=lw22 sig_type=std_logic lab=T}
C {lab_pin.sym} 1060 680 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {MP1, MP2 cross-coupled PMOS: 1.68/0.3 um, as the NMOS pair
MR1, MR2 output reset while SAE is low} 1420 170 0 0 0.25 0.25 {}
T {MN1, MN2 cross-coupled NMOS: 2/0.3 um; its mismatch, not the input pair's,
set most of the offset at minimum size} 1420 330 0 0 0.25 0.25 {}
T {MR3, MR4 inner-node reset, so that no charge is left from the last decision} 1420 440 0 0 0.25 0.25 {}
T {MI1, MI2 input pair: 3/0.3 um (0.9 um2). The split that reads both values
(sa_offset, mean + 3 sigma of 30 samples at ss, 0 C, 1.14 V, Q judged
4.6 ns after SAE starts): 51.9 mV with this pair and the latch pairs at
1/0.15 and 0.84/0.15, 33.8 mV with the latch pairs below (the first sizes,
input 1.5/0.3, gave 64.9 mV with Q judged at 3.6 ns)} 1420 520 0 0 0.25 0.25 {}
T {MT tail: strong, so that the latch resolves within 1 ns at ss, 1.14 V} 1100 700 0 0 0.25 0.25 {}
C {lab_pin.sym} 2140 200 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 340 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 390 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 270 0 0 {name=l22 sig_type=std_logic lab=ON1}
C {lab_pin.sym} 2140 500 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 640 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 690 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 570 0 0 {name=l26 sig_type=std_logic lab=ON2}
C {lab_pin.sym} 2080 450 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 200 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 320 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2360 480 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2480 480 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2320 260 0 0 {name=lw42 sig_type=std_logic lab=LB}
C {lab_pin.sym} 2420 560 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2240 400 0 0 {name=l33 sig_type=std_logic lab=L1}
C {lab_wire.sym} 2140 270 0 0 {name=lw45 sig_type=std_logic lab=O1}
C {lab_wire.sym} 2580 400 0 0 {name=lw46 sig_type=std_logic lab=L2}
C {lab_pin.sym} 2840 200 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2840 320 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 480 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2940 480 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2780 260 0 0 {name=lw51 sig_type=std_logic lab=LA}
C {lab_pin.sym} 2880 560 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2700 400 0 0 {name=l39 sig_type=std_logic lab=L2}
C {lab_wire.sym} 2300 720 0 0 {name=lw54 sig_type=std_logic lab=O2}
C {lab_pin.sym} 3180 300 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3180 440 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 490 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3020 400 0 0 {name=lw58 sig_type=std_logic lab=L1}
C {lab_pin.sym} 3390 300 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3390 440 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3330 490 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3240 370 0 0 {name=lw62 sig_type=std_logic lab=QI}
T {MIV1P, MIV1N, MIV2P, MIV2N SA output buffer: ON1
and ON2 each see one equal inverter, whatever
the output latch holds (a latch on them directly
loads the two sides unequally by its state: 20
mV of offset toward the last value read,
sa_offset at ss_cold)} 1900 800 0 0 0.25 0.25 {}
T {MLP1 .. MLN4 output latch: NOR set-reset latch set by the
buffered SA outputs, never by a delay. NOR 1 (L1 = Q):
series PMOS. NOR 1 (MLP1, MLP2, MLN1, MLN2): O2 high (DLB
above DL) clears L1; NOR 2 (MLP3, MLP4, MLN3, MLN4): O1 high
(DL above DLB) clears L2; MLN2 and MLN4 hold the latch} 2350 800 0 0 0.25 0.25 {}
T {MO1P, MO1N output buffer: two inverters into
a kit flip-flop's D and 10 fF of wire first
stage; MO2P, MO2N output stage: 15 fF within
0.3 ns at ss} 3060 560 0 0 0.25 0.25 {}
N 520 100 700 100 {}
N 700 100 790 100 {}
N 790 100 880 100 {}
N 880 100 1120 100 {}
N 1120 100 1210 100 {}
N 1210 100 1300 100 {}
N 1300 100 2080 100 {}
N 2080 100 2320 100 {}
N 2320 100 2780 100 {}
N 2780 100 3120 100 {}
N 3120 100 3330 100 {}
N 1000 710 1000 780 {}
N 300 540 500 540 {}
N 500 540 680 540 {}
N 680 540 840 540 {}
N 300 900 500 900 {}
N 500 900 680 900 {}
N 680 900 1240 900 {}
N 1240 540 1240 900 {}
N 1160 540 1240 540 {}
N 340 720 400 720 {}
N 820 680 960 680 {}
N 500 540 500 590 {}
N 500 650 500 670 {}
N 500 620 560 620 {}
N 680 540 680 690 {}
N 680 750 680 900 {}
N 680 720 740 720 {}
N 500 770 500 790 {}
N 500 850 500 900 {}
N 500 820 560 820 {}
N 400 620 400 720 {}
N 400 720 400 820 {}
N 400 620 460 620 {}
N 400 720 640 720 {}
N 400 820 460 820 {}
N 700 100 700 170 {}
N 880 100 880 170 {}
N 1120 100 1120 170 {}
N 1300 100 1300 170 {}
N 700 200 790 200 {}
N 790 200 880 200 {}
N 790 100 790 200 {}
N 1120 200 1210 200 {}
N 1210 200 1300 200 {}
N 1210 100 1210 200 {}
N 640 200 660 200 {}
N 1340 200 1360 200 {}
N 880 230 880 270 {}
N 880 270 880 330 {}
N 700 230 700 270 {}
N 700 270 780 270 {}
N 780 270 880 270 {}
N 1120 230 1120 290 {}
N 1120 290 1120 330 {}
N 1300 230 1300 290 {}
N 1120 290 1250 290 {}
N 1250 290 1300 290 {}
N 820 360 880 360 {}
N 1120 360 1180 360 {}
N 920 200 940 200 {}
N 940 200 940 290 {}
N 940 290 940 360 {}
N 920 360 940 360 {}
N 1060 200 1080 200 {}
N 1060 200 1060 270 {}
N 1060 270 1060 360 {}
N 1060 360 1080 360 {}
N 880 270 1060 270 {}
N 940 290 1120 290 {}
N 880 390 880 480 {}
N 880 480 880 510 {}
N 1120 390 1120 480 {}
N 1120 480 1120 510 {}
N 760 480 860 480 {}
N 860 480 880 480 {}
N 760 400 760 420 {}
N 760 450 820 450 {}
N 700 450 720 450 {}
N 1120 480 1125 480 {}
N 1125 480 1240 480 {}
N 1240 400 1240 420 {}
N 1180 450 1240 450 {}
N 1280 450 1300 450 {}
N 880 540 940 540 {}
N 1060 540 1120 540 {}
N 880 570 880 600 {}
N 880 600 960 600 {}
N 960 600 1000 600 {}
N 1000 600 1120 600 {}
N 1120 570 1120 600 {}
N 1000 600 1000 650 {}
N 1000 680 1060 680 {}
N 2080 200 2140 200 {}
N 2080 340 2140 340 {}
N 2080 230 2080 270 {}
N 2080 270 2080 310 {}
N 2020 200 2040 200 {}
N 2020 200 2020 270 {}
N 2020 270 2020 340 {}
N 2020 340 2040 340 {}
N 2080 370 2080 390 {}
N 1980 270 2020 270 {}
N 2080 100 2080 170 {}
N 2080 500 2140 500 {}
N 2080 640 2140 640 {}
N 2080 530 2080 570 {}
N 2080 570 2080 610 {}
N 2020 500 2040 500 {}
N 2020 500 2020 570 {}
N 2020 570 2020 640 {}
N 2020 640 2040 640 {}
N 2080 670 2080 690 {}
N 1980 570 2020 570 {}
N 2080 450 2080 470 {}
N 2320 200 2380 200 {}
N 2320 320 2380 320 {}
N 2320 480 2360 480 {}
N 2480 480 2520 480 {}
N 2320 100 2320 170 {}
N 2320 230 2320 260 {}
N 2320 260 2320 290 {}
N 2320 350 2320 400 {}
N 2320 400 2320 450 {}
N 2320 400 2520 400 {}
N 2520 400 2520 450 {}
N 2320 510 2320 540 {}
N 2320 540 2420 540 {}
N 2420 540 2520 540 {}
N 2520 510 2520 540 {}
N 2420 540 2420 560 {}
N 2200 200 2280 200 {}
N 2200 200 2200 270 {}
N 2200 270 2200 600 {}
N 2200 600 2580 600 {}
N 2580 480 2580 600 {}
N 2560 480 2580 480 {}
N 2260 320 2280 320 {}
N 2260 320 2260 400 {}
N 2260 400 2260 480 {}
N 2260 480 2280 480 {}
N 2240 400 2260 400 {}
N 2080 270 2140 270 {}
N 2140 270 2200 270 {}
N 2520 400 2580 400 {}
N 2580 400 2600 400 {}
N 2780 200 2840 200 {}
N 2780 320 2840 320 {}
N 2780 480 2820 480 {}
N 2940 480 2980 480 {}
N 2780 100 2780 170 {}
N 2780 230 2780 260 {}
N 2780 260 2780 290 {}
N 2780 350 2780 400 {}
N 2780 400 2780 450 {}
N 2780 400 2980 400 {}
N 2980 400 2980 450 {}
N 2780 510 2780 540 {}
N 2780 540 2880 540 {}
N 2880 540 2980 540 {}
N 2980 510 2980 540 {}
N 2880 540 2880 560 {}
N 2680 200 2740 200 {}
N 2680 200 2680 600 {}
N 2680 600 3040 600 {}
N 3040 480 3040 600 {}
N 3020 480 3040 480 {}
N 2720 320 2740 320 {}
N 2720 320 2720 400 {}
N 2720 400 2720 480 {}
N 2720 480 2740 480 {}
N 2700 400 2720 400 {}
N 2080 570 2190 570 {}
N 2190 570 2190 720 {}
N 2190 720 2300 720 {}
N 2300 720 2680 720 {}
N 2680 600 2680 720 {}
N 3120 300 3180 300 {}
N 3120 440 3180 440 {}
N 3120 330 3120 370 {}
N 3120 370 3120 410 {}
N 3060 300 3080 300 {}
N 3060 300 3060 400 {}
N 3060 400 3060 440 {}
N 3060 440 3080 440 {}
N 3120 470 3120 490 {}
N 3120 100 3120 270 {}
N 2980 400 3020 400 {}
N 3020 400 3060 400 {}
N 3330 300 3390 300 {}
N 3330 440 3390 440 {}
N 3330 330 3330 370 {}
N 3330 370 3330 410 {}
N 3270 300 3290 300 {}
N 3270 300 3270 370 {}
N 3270 370 3270 440 {}
N 3270 440 3290 440 {}
N 3330 470 3330 490 {}
N 3330 100 3330 270 {}
N 3120 370 3240 370 {}
N 3240 370 3270 370 {}
N 3330 370 3420 370 {}
