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
C {iopin.sym} 520 100 0 1 {name=p6 lab=VDD}
C {iopin.sym} 1000 780 1 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 620 2 1 {name=MPD1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 820 0 0 {name=MPD2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 660 720 2 1 {name=MPDE L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 680 0 0 {name=MT L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 540 0 0 {name=MI1 L=0.3 W=6.0 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 540 0 1 {name=MI2 L=0.3 W=6.0 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 360 0 1 {name=MN1 L=0.3 W=4.0 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 360 0 0 {name=MN2 L=0.3 W=4.0 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 200 0 1 {name=MP1 L=0.35 W=3.36 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 200 0 0 {name=MP2 L=0.35 W=3.36 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 680 200 0 0 {name=MR1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1320 200 0 1 {name=MR2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 450 0 0 {name=MR3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1260 450 0 1 {name=MR4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2060 500 0 0 {name=MIV2P L=0.15 W=8.0 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2060 640 0 0 {name=MIV2N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 670 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 620 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 720 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 770 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 820 0 1 {name=l5 sig_type=std_logic lab=VDD}
T {MPD1, MPD2 data-line precharge, MPDE data-line equaliser, while PREB is low;
on in standby (PREB low), standard} 300 940 0 0 0.25 0.25 {}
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
T {MP1, MP2 cross-coupled PMOS: 3.36/0.35 um, low threshold: at 1.14 V,
0 C, slow PMOS, a standard pair stays off while ON1 and ON2 sit near
mid-rail, and a small split took over 4.6 ns to resolve; in standby both
sides are at the rail, so they do not leak. Twice 1.68/0.35 (see MI1)
MR1, MR2 output reset while SAE is low. In standby MP1, MP2
are off with no voltage across them (ON1, ON2 reset to VDD), and
0.35 um long; MR1 to MR4 are on (SAE low)} 1420 170 0 0 0.25 0.25 {}
T {MN1, MN2 cross-coupled NMOS: 4/0.3 um; its mismatch, not the input pair's,
set most of the offset at minimum size; twice 2/0.3, wider, not longer,
so that the latch regenerates as fast (see MI1)} 1420 330 0 0 0.25 0.25 {}
T {MR3, MR4 inner-node reset, so that no charge is left from the last decision} 1420 440 0 0 0.25 0.25 {}
T {MI1, MI2 input pair: 6/0.3 um (1.8 um2). The split that reads both values
(sa_offset, mean + 3 sigma of 50 samples, 1.14 V, extracted column): 53.6 mV
at ff, 70 C with this pair at 3/0.3 and the latch pairs at 2/0.3 and
1.68/0.35; 21.6 mV with all three at twice the area (mismatch ~ 1/sqrt(WL)),
wider, so that the pair passes more of its split to the latch at the tail's
current (earlier, schematic: 1.5/0.3 gave 64.9 mV at ss, 0 C)} 1420 520 0 0 0.25 0.25 {}
T {MT tail: strong, so that the latch resolves within 1 ns at ss, 1.14 V} 1100 700 0 0 0.25 0.25 {}
C {lab_pin.sym} 2140 500 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 640 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 690 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 570 0 0 {name=l26 sig_type=std_logic lab=ON2}
C {lab_pin.sym} 2080 450 0 0 {name=l27 sig_type=std_logic lab=VDD}
T {MQP, MKGN on ON1 and MIV2P, MIV2N on ON2: the same
devices on each side (8/0.15 high-threshold PMOS,
0.42/0.15 NMOS), so that ON1 and ON2 see equal loads
whatever Q holds: while the latch decides, MQP and
MIV2P are off (ON1, ON2 near the rail) with their
drains (Q, O2) still, and MKGN and MIV2N are on with
their drains at VSS (a latch on ON1 and ON2 directly
loads the two sides unequally by its state: 20 mV of
offset toward the last value read, sa_offset at
ss_cold). MQP, MIV2P high-threshold: in standby ON1
and ON2 are reset high, so MQP (while Q holds 0) and
MIV2P (O2 low) are off with the full rail across
them; standard 4/0.25 in their place took 0.23 ns
longer on a read of 1 than high-threshold 4/0.15
(column_rw deck, ss_cold, schematic), and loads ON1
and ON2 two thirds more. MIV2N 0.42: it only
lowers O2 when SAE falls} 1900 800 0 0 0.25 0.25 {}
N 520 100 700 100 {}
N 700 100 790 100 {}
N 790 100 880 100 {}
N 880 100 1120 100 {}
N 1120 100 1210 100 {}
N 1210 100 1300 100 {}
N 1300 100 2080 100 {}
N 2080 100 2320 100 {}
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
N 2080 570 2190 570 {}
N 2190 570 2190 720 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2600 200 0 0 {name=MQP L=0.15 W=8.0 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 440 0 0 {name=MQN L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2320 100 2620 100 {}
N 2620 100 2620 170 {}
N 2540 200 2580 200 {}
C {lab_pin.sym} 2540 200 0 0 {name=lq26 sig_type=std_logic lab=ON1}
N 2190 720 2560 720 {}
N 2560 440 2560 720 {}
N 2560 440 2580 440 {}
C {lab_wire.sym} 2300 720 0 0 {name=lwq5 sig_type=std_logic lab=O2}
N 2620 230 2620 320 {}
N 2620 320 2620 410 {}
C {lab_wire.sym} 2700 320 0 0 {name=lwq6 sig_type=std_logic lab=Q}
N 2620 200 2680 200 {}
C {lab_pin.sym} 2680 200 0 1 {name=lq7 sig_type=std_logic lab=VDD}
N 2620 440 2680 440 {}
C {lab_pin.sym} 2680 440 0 1 {name=lq8 sig_type=std_logic lab=VSS}
N 2620 470 2620 490 {}
C {lab_pin.sym} 2620 490 0 0 {name=lq9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 200 0 0 {name=MKFP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 440 0 0 {name=MKFN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 0 0 {name=MKBP L=1.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 440 0 0 {name=MKBN L=1.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2620 100 2820 100 {}
N 2820 100 3020 100 {}
N 2820 100 2820 170 {}
N 2620 320 2760 320 {}
N 2760 200 2760 320 {}
N 2760 320 2760 440 {}
N 2760 200 2780 200 {}
N 2760 440 2780 440 {}
N 2820 230 2820 300 {}
N 2820 300 2820 410 {}
N 2820 300 2960 300 {}
C {lab_wire.sym} 2890 300 0 0 {name=lwq10 sig_type=std_logic lab=QK}
N 2960 200 2960 300 {}
N 2960 300 2960 440 {}
N 2960 200 2980 200 {}
N 2960 440 2980 440 {}
N 3020 230 3020 320 {}
N 3020 320 3020 410 {}
N 3020 320 3100 320 {}
N 2820 200 2880 200 {}
C {lab_pin.sym} 2880 200 0 1 {name=lq11 sig_type=std_logic lab=VDD}
N 2820 440 2880 440 {}
C {lab_pin.sym} 2880 440 0 1 {name=lq12 sig_type=std_logic lab=VSS}
N 2820 470 2820 490 {}
C {lab_pin.sym} 2820 490 0 0 {name=lq13 sig_type=std_logic lab=VSS}
N 3020 200 3080 200 {}
C {lab_pin.sym} 3080 200 0 1 {name=lq14 sig_type=std_logic lab=VDD}
N 3020 440 3080 440 {}
C {lab_pin.sym} 3080 440 0 1 {name=lq15 sig_type=std_logic lab=VSS}
N 3020 470 3020 490 {}
C {lab_pin.sym} 3020 490 0 0 {name=lq16 sig_type=std_logic lab=KN}
C {opin.sym} 3100 320 0 0 {name=p5 lab=Q}
T {MQP's gate is ON1 itself: a read of 1 (ON1 falls) raises
Q through one device; a read of 0 (ON2 falls) lowers it
through MIV2P and MQN. Each SA output sets Q through one or
two gates, never by a delay, and both drivers are off while
SAE is low. With O1 = inv(ON1) and X1 = inv(O1) on MQP's
gate (MQP 4 um, MIV1P, MIV2P 1 um, MQN 1 um), SAE to Q
(10% of the rail from its final value) took 4.84 ns on a
read of 1 and 3.32 ns on a read of 0; now 2.41 and 2.11 ns
(column_rw deck at ss_cold, 0.1 ns step limit, extracted
column; sf_cold: 4.47 and 3.00 ns, now 2.27 and 1.80 ns)} 2450 800 0 0 0.25 0.25 {}
T {MQP 8/0.15 high-threshold (MIV2P the same, as ON1's load
must match ON2's), MQN 2/0.15: Q into a kit flip-flop's D
and 10 fF. SAE to Q at ss_cold, read 1 / read 0 (column_rw
deck, 0.1 ns step limit, extracted column): MQP and MIV2P
6 um with MQN 1.5 um 2.56/2.21 ns; 8 um 2.38/2.15 ns and
10 um 2.29/2.14 ns (widths edited in that extraction);
8 um with MQN 2 um, as drawn, 2.41/2.11 ns (2.5 um: 0.06 ns
less on a read of 0, 0.03 ns more on a read of 1, its drain
on Q). MIV2P wide for O2 as well: 3 um with a 3 um dummy on
ON2 in place of the rest took 2.43 ns on a read of 0.
MKFP, MKFN, MKBP, MKBN keeper: Q holds between reads; the back
inverter is long (0.42/1.0 um) and sits on Q, behind the
drivers, so that it does not load ON1 or ON2 by what it holds.
MKGP, MKGN (0.42/0.15) cut the back inverter while a read
drives Q: MKGN's gate is ON1 (low on a read of 1, when MQP
pulls Q up), MKGP's O2 (high on a read of 0, when MQN pulls Q
down), so that neither driver fights the keeper. Without them
a high-threshold MQP lost to MKBN: at 2 um it gives 15.5 uA at
ss, 0 C, 1.14 V against MKBN's 12 uA, and Q stopped near 0.4 V
on a read of 1 (access and column_rw failed at ss_cold).
Standby (SAE low, ON1 and ON2 high, O2 low): MQP and MIV2P
high-threshold (see them). MKFP high-threshold, off with the
full rail across it while Q holds 1 (QK low). MKBP, off while
Q holds 0, is long already (1.0 um). MKGP standard: on in
standby (O2 low)} 2600 1000 0 0 0.25 0.25 {}
C {lab_pin.sym} 3020 170 0 0 {name=lq17 sig_type=std_logic lab=KP}
C {sky130_fd_pr/pfet_01v8.sym} 3200 200 0 0 {name=MKGP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3200 440 0 0 {name=MKGN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3220 120 3220 170 {}
C {lab_pin.sym} 3220 120 0 0 {name=lq18 sig_type=std_logic lab=VDD}
N 3220 230 3220 260 {}
C {lab_pin.sym} 3220 260 0 0 {name=lq19 sig_type=std_logic lab=KP}
N 3160 200 3180 200 {}
C {lab_pin.sym} 3160 200 0 0 {name=lq20 sig_type=std_logic lab=O2}
N 3220 200 3280 200 {}
C {lab_pin.sym} 3280 200 0 1 {name=lq21 sig_type=std_logic lab=VDD}
N 3220 380 3220 410 {}
C {lab_pin.sym} 3220 380 0 0 {name=lq22 sig_type=std_logic lab=KN}
N 3160 440 3180 440 {}
C {lab_pin.sym} 3160 440 0 0 {name=lq23 sig_type=std_logic lab=ON1}
N 3220 440 3280 440 {}
C {lab_pin.sym} 3280 440 0 1 {name=lq24 sig_type=std_logic lab=VSS}
N 3220 470 3220 490 {}
C {lab_pin.sym} 3220 490 0 0 {name=lq25 sig_type=std_logic lab=VSS}
