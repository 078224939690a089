v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {eggtwin_wlsel: word-group select. CSEL[c] decodes A[1:0] for the column mux;
WSELB[c] = NAND(WLEN, CSEL[c]) enables the segments of word group c.
DSELB is the same NAND with its select tied high: it drives the dummy segment
that times the phase logic and the replica row. WSELB[c] also falls with
CHN (the wordline cut at the chain's output); DSELB does not, so the replica
row stays up and its bitline crosses cleanly.
Every PMOS is the kit's high-threshold pfet_01v8_hvt: many are off in
standby with the full rail across them (9.4 pA/um off at ff, 70 C, 1.26 V
against 7.3 nA/um for pfet_01v8).} -200 -150 0 0 0.35 0.35 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=A1}
C {ipin.sym} 0 40 0 0 {name=p2 lab=A0}
C {ipin.sym} 0 80 0 0 {name=p3 lab=WLEN}
C {opin.sym} 0 120 0 0 {name=p4 lab=WSELB0}
C {opin.sym} 0 160 0 0 {name=p5 lab=WSELB1}
C {opin.sym} 0 200 0 0 {name=p6 lab=WSELB2}
C {opin.sym} 0 240 0 0 {name=p7 lab=WSELB3}
C {opin.sym} 0 280 0 0 {name=p8 lab=DSELB}
C {opin.sym} 0 320 0 0 {name=p9 lab=CSEL0}
C {opin.sym} 0 360 0 0 {name=p10 lab=CSEL1}
C {opin.sym} 0 400 0 0 {name=p11 lab=CSEL2}
C {opin.sym} 0 440 0 0 {name=p12 lab=CSEL3}
C {opin.sym} 0 480 0 0 {name=p13 lab=CSELB0}
C {opin.sym} 0 520 0 0 {name=p14 lab=CSELB1}
C {opin.sym} 0 560 0 0 {name=p15 lab=CSELB2}
C {opin.sym} 0 600 0 0 {name=p16 lab=CSELB3}
C {ipin.sym} 0 640 0 0 {name=p40 lab=CHN}
C {iopin.sym} 0 680 0 0 {name=p17 lab=VDD}
C {iopin.sym} 0 720 0 0 {name=p18 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 310 40 0 0 {name=MIA1P L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 330 70 0 1 {name=l1 sig_type=std_logic lab=A1B}
C {lab_pin.sym} 290 40 0 0 {name=l2 sig_type=std_logic lab=A1}
C {lab_pin.sym} 330 10 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 330 40 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {complement} 470 5 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1190 40 0 0 {name=MIA1N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1210 10 0 1 {name=l5 sig_type=std_logic lab=A1B}
C {lab_pin.sym} 1170 40 0 0 {name=l6 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1210 70 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1210 40 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {complement} 1350 5 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1670 40 0 0 {name=MIA0P L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1690 70 0 1 {name=l9 sig_type=std_logic lab=A0B}
C {lab_pin.sym} 1650 40 0 0 {name=l10 sig_type=std_logic lab=A0}
C {lab_pin.sym} 1690 10 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1690 40 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {complement} 1830 5 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2490 40 0 0 {name=MIA0N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2510 10 0 1 {name=l13 sig_type=std_logic lab=A0B}
C {lab_pin.sym} 2470 40 0 0 {name=l14 sig_type=std_logic lab=A0}
C {lab_pin.sym} 2510 70 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2510 40 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {complement} 2650 5 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 310 160 0 0 {name=MD0P1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 330 190 0 1 {name=l17 sig_type=std_logic lab=DN0}
C {lab_pin.sym} 290 160 0 0 {name=l18 sig_type=std_logic lab=A1B}
C {lab_pin.sym} 330 130 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 330 160 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {word group 0
decode NAND2} 470 125 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1190 160 0 0 {name=MD0P2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1210 190 0 1 {name=l21 sig_type=std_logic lab=DN0}
C {lab_pin.sym} 1170 160 0 0 {name=l22 sig_type=std_logic lab=A0B}
C {lab_pin.sym} 1210 130 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1210 160 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {decode NAND2} 1350 125 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1670 160 0 0 {name=MD0N1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1690 130 0 1 {name=l25 sig_type=std_logic lab=DN0}
C {lab_pin.sym} 1650 160 0 0 {name=l26 sig_type=std_logic lab=A1B}
C {lab_pin.sym} 1690 190 0 1 {name=l27 sig_type=std_logic lab=ND0}
C {lab_pin.sym} 1690 160 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {decode NAND2 stack} 1830 125 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2490 160 0 0 {name=MD0N2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2510 130 0 1 {name=l29 sig_type=std_logic lab=ND0}
C {lab_pin.sym} 2470 160 0 0 {name=l30 sig_type=std_logic lab=A0B}
C {lab_pin.sym} 2510 190 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2510 160 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {decode NAND2 stack} 2650 125 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 310 280 0 0 {name=MC0P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 330 310 0 1 {name=l33 sig_type=std_logic lab=CSEL0}
C {lab_pin.sym} 290 280 0 0 {name=l34 sig_type=std_logic lab=DN0}
C {lab_pin.sym} 330 250 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 330 280 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {CSEL driver: four mux legs (8 um of NMOS gate) and 42 um of wire} 470 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1190 280 0 0 {name=MC0N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1210 250 0 1 {name=l37 sig_type=std_logic lab=CSEL0}
C {lab_pin.sym} 1170 280 0 0 {name=l38 sig_type=std_logic lab=DN0}
C {lab_pin.sym} 1210 310 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1210 280 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {CSEL driver} 1350 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1670 280 0 0 {name=MB0P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1690 310 0 1 {name=l41 sig_type=std_logic lab=CSELB0}
C {lab_pin.sym} 1650 280 0 0 {name=l42 sig_type=std_logic lab=CSEL0}
C {lab_pin.sym} 1690 250 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1690 280 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {CSELB driver: four mux legs of PMOS gate} 1830 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2490 280 0 0 {name=MB0N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2510 250 0 1 {name=l45 sig_type=std_logic lab=CSELB0}
C {lab_pin.sym} 2470 280 0 0 {name=l46 sig_type=std_logic lab=CSEL0}
C {lab_pin.sym} 2510 310 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2510 280 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {CSELB driver} 2650 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 310 400 0 0 {name=MS0P1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 330 430 0 1 {name=l49 sig_type=std_logic lab=WSELB0}
C {lab_pin.sym} 290 400 0 0 {name=l50 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 330 370 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 330 400 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {WSELB NAND2: sixteen segment NOR2 inputs and 38 um of wire} 470 365 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1190 400 0 0 {name=MS0P2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1210 430 0 1 {name=l53 sig_type=std_logic lab=WSELB0}
C {lab_pin.sym} 1170 400 0 0 {name=l54 sig_type=std_logic lab=CSEL0}
C {lab_pin.sym} 1210 370 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1210 400 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {WSELB NAND2 pull-up} 1350 365 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1670 400 0 0 {name=MS0N1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1690 370 0 1 {name=l57 sig_type=std_logic lab=WSELB0}
C {lab_pin.sym} 1650 400 0 0 {name=l58 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 1690 430 0 1 {name=l59 sig_type=std_logic lab=NS0}
C {lab_pin.sym} 1690 400 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {WSELB NAND2 stack: WLEN, the late input, next to the output} 1830 365 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2490 400 0 0 {name=MS0N2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2510 370 0 1 {name=l61 sig_type=std_logic lab=NS0}
C {lab_pin.sym} 2470 400 0 0 {name=l62 sig_type=std_logic lab=CSEL0}
C {lab_pin.sym} 2510 430 0 1 {name=l63 sig_type=std_logic lab=NC0}
C {lab_pin.sym} 2510 400 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {WSELB NAND2 stack} 2650 365 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2890 400 0 0 {name=MS0N3 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2910 370 0 1 {name=lc01 sig_type=std_logic lab=NC0}
C {lab_pin.sym} 2870 400 0 0 {name=lc02 sig_type=std_logic lab=CHN}
C {lab_pin.sym} 2910 430 0 1 {name=lc03 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2910 400 0 1 {name=lc04 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3290 400 0 0 {name=MS0P3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3310 430 0 1 {name=lc05 sig_type=std_logic lab=WSELB0}
C {lab_pin.sym} 3270 400 0 0 {name=lc06 sig_type=std_logic lab=CHN}
C {lab_pin.sym} 3310 370 0 1 {name=lc07 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3310 400 0 1 {name=lc08 sig_type=std_logic lab=VDD}
T {wordline cut: CHN (the sense-enable chain's output, low once the replica
bitline has crossed, in reads only) is the third NAND input, so the
addressed segments fall about when SAE rises instead of after the read-done
latch, WLEN and this NAND (1.5 to 3 ns later): the bitlines and data lines
stop at a partial swing (read energy, design review R10). MS0N3 3 um at the
foot of the stack (CHN is high before WLEN rises); MS0P3 2 um standard
threshold: it is off in standby with the output high (no voltage across
it)} 3450 365 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 310 520 0 0 {name=MD1P1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 330 550 0 1 {name=l65 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 290 520 0 0 {name=l66 sig_type=std_logic lab=A1B}
C {lab_pin.sym} 330 490 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 330 520 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {word group 1
as MD0P1} 470 485 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1190 520 0 0 {name=MD1P2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1210 550 0 1 {name=l69 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 1170 520 0 0 {name=l70 sig_type=std_logic lab=A0}
C {lab_pin.sym} 1210 490 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1210 520 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {as MD0P2} 1350 485 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1670 520 0 0 {name=MD1N1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1690 490 0 1 {name=l73 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 1650 520 0 0 {name=l74 sig_type=std_logic lab=A1B}
C {lab_pin.sym} 1690 550 0 1 {name=l75 sig_type=std_logic lab=ND1}
C {lab_pin.sym} 1690 520 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {as MD0N1} 1830 485 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2490 520 0 0 {name=MD1N2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2510 490 0 1 {name=l77 sig_type=std_logic lab=ND1}
C {lab_pin.sym} 2470 520 0 0 {name=l78 sig_type=std_logic lab=A0}
C {lab_pin.sym} 2510 550 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2510 520 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {as MD0N2} 2650 485 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 310 640 0 0 {name=MC1P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 330 670 0 1 {name=l81 sig_type=std_logic lab=CSEL1}
C {lab_pin.sym} 290 640 0 0 {name=l82 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 330 610 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 330 640 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {as MC0P} 470 605 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1190 640 0 0 {name=MC1N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1210 610 0 1 {name=l85 sig_type=std_logic lab=CSEL1}
C {lab_pin.sym} 1170 640 0 0 {name=l86 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 1210 670 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1210 640 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {as MC0N} 1350 605 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1670 640 0 0 {name=MB1P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1690 670 0 1 {name=l89 sig_type=std_logic lab=CSELB1}
C {lab_pin.sym} 1650 640 0 0 {name=l90 sig_type=std_logic lab=CSEL1}
C {lab_pin.sym} 1690 610 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1690 640 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {as MB0P} 1830 605 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2490 640 0 0 {name=MB1N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2510 610 0 1 {name=l93 sig_type=std_logic lab=CSELB1}
C {lab_pin.sym} 2470 640 0 0 {name=l94 sig_type=std_logic lab=CSEL1}
C {lab_pin.sym} 2510 670 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2510 640 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {as MB0N} 2650 605 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 310 760 0 0 {name=MS1P1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 330 790 0 1 {name=l97 sig_type=std_logic lab=WSELB1}
C {lab_pin.sym} 290 760 0 0 {name=l98 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 330 730 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 330 760 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {as MS0P1} 470 725 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1190 760 0 0 {name=MS1P2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1210 790 0 1 {name=l101 sig_type=std_logic lab=WSELB1}
C {lab_pin.sym} 1170 760 0 0 {name=l102 sig_type=std_logic lab=CSEL1}
C {lab_pin.sym} 1210 730 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1210 760 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {as MS0P2} 1350 725 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1670 760 0 0 {name=MS1N1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1690 730 0 1 {name=l105 sig_type=std_logic lab=WSELB1}
C {lab_pin.sym} 1650 760 0 0 {name=l106 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 1690 790 0 1 {name=l107 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 1690 760 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {as MS0N1} 1830 725 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2490 760 0 0 {name=MS1N2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2510 730 0 1 {name=l109 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 2470 760 0 0 {name=l110 sig_type=std_logic lab=CSEL1}
C {lab_pin.sym} 2510 790 0 1 {name=l111 sig_type=std_logic lab=NC1}
C {lab_pin.sym} 2510 760 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {as MS0N2} 2650 725 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2890 760 0 0 {name=MS1N3 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2910 730 0 1 {name=lc11 sig_type=std_logic lab=NC1}
C {lab_pin.sym} 2870 760 0 0 {name=lc12 sig_type=std_logic lab=CHN}
C {lab_pin.sym} 2910 790 0 1 {name=lc13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2910 760 0 1 {name=lc14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3290 760 0 0 {name=MS1P3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3310 790 0 1 {name=lc15 sig_type=std_logic lab=WSELB1}
C {lab_pin.sym} 3270 760 0 0 {name=lc16 sig_type=std_logic lab=CHN}
C {lab_pin.sym} 3310 730 0 1 {name=lc17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3310 760 0 1 {name=lc18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 310 880 0 0 {name=MD2P1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 330 910 0 1 {name=l113 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 290 880 0 0 {name=l114 sig_type=std_logic lab=A1}
C {lab_pin.sym} 330 850 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 330 880 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {word group 2
as MD0P1} 470 845 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1190 880 0 0 {name=MD2P2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1210 910 0 1 {name=l117 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 1170 880 0 0 {name=l118 sig_type=std_logic lab=A0B}
C {lab_pin.sym} 1210 850 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1210 880 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {as MD0P2} 1350 845 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1670 880 0 0 {name=MD2N1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1690 850 0 1 {name=l121 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 1650 880 0 0 {name=l122 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1690 910 0 1 {name=l123 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 1690 880 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {as MD0N1} 1830 845 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2490 880 0 0 {name=MD2N2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2510 850 0 1 {name=l125 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 2470 880 0 0 {name=l126 sig_type=std_logic lab=A0B}
C {lab_pin.sym} 2510 910 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2510 880 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {as MD0N2} 2650 845 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 310 1000 0 0 {name=MC2P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 330 1030 0 1 {name=l129 sig_type=std_logic lab=CSEL2}
C {lab_pin.sym} 290 1000 0 0 {name=l130 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 330 970 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 330 1000 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {as MC0P} 470 965 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1190 1000 0 0 {name=MC2N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1210 970 0 1 {name=l133 sig_type=std_logic lab=CSEL2}
C {lab_pin.sym} 1170 1000 0 0 {name=l134 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 1210 1030 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1210 1000 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {as MC0N} 1350 965 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1670 1000 0 0 {name=MB2P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1690 1030 0 1 {name=l137 sig_type=std_logic lab=CSELB2}
C {lab_pin.sym} 1650 1000 0 0 {name=l138 sig_type=std_logic lab=CSEL2}
C {lab_pin.sym} 1690 970 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1690 1000 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {as MB0P} 1830 965 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2490 1000 0 0 {name=MB2N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2510 970 0 1 {name=l141 sig_type=std_logic lab=CSELB2}
C {lab_pin.sym} 2470 1000 0 0 {name=l142 sig_type=std_logic lab=CSEL2}
C {lab_pin.sym} 2510 1030 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2510 1000 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {as MB0N} 2650 965 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 310 1120 0 0 {name=MS2P1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 330 1150 0 1 {name=l145 sig_type=std_logic lab=WSELB2}
C {lab_pin.sym} 290 1120 0 0 {name=l146 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 330 1090 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 330 1120 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {as MS0P1} 470 1085 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1190 1120 0 0 {name=MS2P2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1210 1150 0 1 {name=l149 sig_type=std_logic lab=WSELB2}
C {lab_pin.sym} 1170 1120 0 0 {name=l150 sig_type=std_logic lab=CSEL2}
C {lab_pin.sym} 1210 1090 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1210 1120 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {as MS0P2} 1350 1085 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1670 1120 0 0 {name=MS2N1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1690 1090 0 1 {name=l153 sig_type=std_logic lab=WSELB2}
C {lab_pin.sym} 1650 1120 0 0 {name=l154 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 1690 1150 0 1 {name=l155 sig_type=std_logic lab=NS2}
C {lab_pin.sym} 1690 1120 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {as MS0N1} 1830 1085 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2490 1120 0 0 {name=MS2N2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2510 1090 0 1 {name=l157 sig_type=std_logic lab=NS2}
C {lab_pin.sym} 2470 1120 0 0 {name=l158 sig_type=std_logic lab=CSEL2}
C {lab_pin.sym} 2510 1150 0 1 {name=l159 sig_type=std_logic lab=NC2}
C {lab_pin.sym} 2510 1120 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {as MS0N2} 2650 1085 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2890 1120 0 0 {name=MS2N3 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2910 1090 0 1 {name=lc21 sig_type=std_logic lab=NC2}
C {lab_pin.sym} 2870 1120 0 0 {name=lc22 sig_type=std_logic lab=CHN}
C {lab_pin.sym} 2910 1150 0 1 {name=lc23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2910 1120 0 1 {name=lc24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3290 1120 0 0 {name=MS2P3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3310 1150 0 1 {name=lc25 sig_type=std_logic lab=WSELB2}
C {lab_pin.sym} 3270 1120 0 0 {name=lc26 sig_type=std_logic lab=CHN}
C {lab_pin.sym} 3310 1090 0 1 {name=lc27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3310 1120 0 1 {name=lc28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 310 1240 0 0 {name=MD3P1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 330 1270 0 1 {name=l161 sig_type=std_logic lab=DN3}
C {lab_pin.sym} 290 1240 0 0 {name=l162 sig_type=std_logic lab=A1}
C {lab_pin.sym} 330 1210 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 330 1240 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {word group 3
as MD0P1} 470 1205 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1190 1240 0 0 {name=MD3P2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1210 1270 0 1 {name=l165 sig_type=std_logic lab=DN3}
C {lab_pin.sym} 1170 1240 0 0 {name=l166 sig_type=std_logic lab=A0}
C {lab_pin.sym} 1210 1210 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1210 1240 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {as MD0P2} 1350 1205 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1670 1240 0 0 {name=MD3N1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1690 1210 0 1 {name=l169 sig_type=std_logic lab=DN3}
C {lab_pin.sym} 1650 1240 0 0 {name=l170 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1690 1270 0 1 {name=l171 sig_type=std_logic lab=ND3}
C {lab_pin.sym} 1690 1240 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {as MD0N1} 1830 1205 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2490 1240 0 0 {name=MD3N2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2510 1210 0 1 {name=l173 sig_type=std_logic lab=ND3}
C {lab_pin.sym} 2470 1240 0 0 {name=l174 sig_type=std_logic lab=A0}
C {lab_pin.sym} 2510 1270 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2510 1240 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {as MD0N2} 2650 1205 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 310 1360 0 0 {name=MC3P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 330 1390 0 1 {name=l177 sig_type=std_logic lab=CSEL3}
C {lab_pin.sym} 290 1360 0 0 {name=l178 sig_type=std_logic lab=DN3}
C {lab_pin.sym} 330 1330 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 330 1360 0 1 {name=l180 sig_type=std_logic lab=VDD}
T {as MC0P} 470 1325 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1190 1360 0 0 {name=MC3N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1210 1330 0 1 {name=l181 sig_type=std_logic lab=CSEL3}
C {lab_pin.sym} 1170 1360 0 0 {name=l182 sig_type=std_logic lab=DN3}
C {lab_pin.sym} 1210 1390 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1210 1360 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {as MC0N} 1350 1325 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1670 1360 0 0 {name=MB3P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1690 1390 0 1 {name=l185 sig_type=std_logic lab=CSELB3}
C {lab_pin.sym} 1650 1360 0 0 {name=l186 sig_type=std_logic lab=CSEL3}
C {lab_pin.sym} 1690 1330 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1690 1360 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {as MB0P} 1830 1325 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2490 1360 0 0 {name=MB3N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2510 1330 0 1 {name=l189 sig_type=std_logic lab=CSELB3}
C {lab_pin.sym} 2470 1360 0 0 {name=l190 sig_type=std_logic lab=CSEL3}
C {lab_pin.sym} 2510 1390 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2510 1360 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {as MB0N} 2650 1325 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 310 1480 0 0 {name=MS3P1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 330 1510 0 1 {name=l193 sig_type=std_logic lab=WSELB3}
C {lab_pin.sym} 290 1480 0 0 {name=l194 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 330 1450 0 1 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 330 1480 0 1 {name=l196 sig_type=std_logic lab=VDD}
T {as MS0P1} 470 1445 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1190 1480 0 0 {name=MS3P2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1210 1510 0 1 {name=l197 sig_type=std_logic lab=WSELB3}
C {lab_pin.sym} 1170 1480 0 0 {name=l198 sig_type=std_logic lab=CSEL3}
C {lab_pin.sym} 1210 1450 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1210 1480 0 1 {name=l200 sig_type=std_logic lab=VDD}
T {as MS0P2} 1350 1445 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1670 1480 0 0 {name=MS3N1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1690 1450 0 1 {name=l201 sig_type=std_logic lab=WSELB3}
C {lab_pin.sym} 1650 1480 0 0 {name=l202 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 1690 1510 0 1 {name=l203 sig_type=std_logic lab=NS3}
C {lab_pin.sym} 1690 1480 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {as MS0N1} 1830 1445 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2490 1480 0 0 {name=MS3N2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2510 1450 0 1 {name=l205 sig_type=std_logic lab=NS3}
C {lab_pin.sym} 2470 1480 0 0 {name=l206 sig_type=std_logic lab=CSEL3}
C {lab_pin.sym} 2510 1510 0 1 {name=l207 sig_type=std_logic lab=NC3}
C {lab_pin.sym} 2510 1480 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {as MS0N2} 2650 1445 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2890 1480 0 0 {name=MS3N3 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2910 1450 0 1 {name=lc31 sig_type=std_logic lab=NC3}
C {lab_pin.sym} 2870 1480 0 0 {name=lc32 sig_type=std_logic lab=CHN}
C {lab_pin.sym} 2910 1510 0 1 {name=lc33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2910 1480 0 1 {name=lc34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3290 1480 0 0 {name=MS3P3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3310 1510 0 1 {name=lc35 sig_type=std_logic lab=WSELB3}
C {lab_pin.sym} 3270 1480 0 0 {name=lc36 sig_type=std_logic lab=CHN}
C {lab_pin.sym} 3310 1450 0 1 {name=lc37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3310 1480 0 1 {name=lc38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 310 1600 0 0 {name=MSDP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 330 1630 0 1 {name=l209 sig_type=std_logic lab=DSELB}
C {lab_pin.sym} 290 1600 0 0 {name=l210 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 330 1570 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 330 1600 0 1 {name=l212 sig_type=std_logic lab=VDD}
T {dummy: the WSELB NAND with its select high, the same size and load
as MS0P1} 470 1565 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1190 1600 0 0 {name=MSDP2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1210 1630 0 1 {name=l213 sig_type=std_logic lab=DSELB}
C {lab_pin.sym} 1170 1600 0 0 {name=l214 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1210 1570 0 1 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1210 1600 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {as MS0P2, held off} 1350 1565 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1670 1600 0 0 {name=MSDN1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1690 1570 0 1 {name=l217 sig_type=std_logic lab=DSELB}
C {lab_pin.sym} 1650 1600 0 0 {name=l218 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 1690 1630 0 1 {name=l219 sig_type=std_logic lab=NSD}
C {lab_pin.sym} 1690 1600 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {as MS0N1} 1830 1565 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2490 1600 0 0 {name=MSDN2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2510 1570 0 1 {name=l221 sig_type=std_logic lab=NSD}
C {lab_pin.sym} 2470 1600 0 0 {name=l222 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2510 1630 0 1 {name=l223 sig_type=std_logic lab=NCD}
C {lab_pin.sym} 2510 1600 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {as MS0N2, held on} 2650 1565 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2890 1600 0 0 {name=MSDN3 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2910 1570 0 1 {name=lcd1 sig_type=std_logic lab=NCD}
C {lab_pin.sym} 2870 1600 0 0 {name=lcd2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2910 1630 0 1 {name=lcd3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2910 1600 0 1 {name=lcd4 sig_type=std_logic lab=VSS}
T {as MS0N3, held on: DSELB falls through the same three-device stack as a
word select, so the replica row rises with the addressed segment (without
it the replica fired 0.2 ns early at fs, 70 C: split 83 mV)} 3050 1565 0 0 0.25 0.25 {}
