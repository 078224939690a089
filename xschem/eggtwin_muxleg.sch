v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {eggtwin_muxleg: one leg of the 4:1 column mux, transmission gates from the
column's bitlines to the slice's data lines.} -200 -110 0 0 0.35 0.35 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=BL}
C {iopin.sym} 0 40 0 0 {name=p2 lab=BLB}
C {iopin.sym} 0 80 0 0 {name=p3 lab=DL}
C {iopin.sym} 0 120 0 0 {name=p4 lab=DLB}
C {ipin.sym} 0 160 0 0 {name=p5 lab=CSEL}
C {ipin.sym} 0 200 0 0 {name=p6 lab=CSELB}
C {iopin.sym} 0 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} 0 280 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 290 40 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 310 10 0 1 {name=l1 sig_type=std_logic lab=BL}
C {lab_pin.sym} 270 40 0 0 {name=l2 sig_type=std_logic lab=CSEL}
C {lab_pin.sym} 310 70 0 1 {name=l3 sig_type=std_logic lab=DL}
C {lab_pin.sym} 310 40 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {write path: with the write driver it holds BL below 100 mV against two pull-ups
(sf, 0 C)} 430 5 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 290 160 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 310 190 0 1 {name=l5 sig_type=std_logic lab=BL}
C {lab_pin.sym} 270 160 0 0 {name=l6 sig_type=std_logic lab=CSELB}
C {lab_pin.sym} 310 130 0 1 {name=l7 sig_type=std_logic lab=DL}
C {lab_pin.sym} 310 160 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {passes the high side, so that the data lines follow a precharged bitline} 430 125 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 290 280 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 310 250 0 1 {name=l9 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 270 280 0 0 {name=l10 sig_type=std_logic lab=CSEL}
C {lab_pin.sym} 310 310 0 1 {name=l11 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 310 280 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {as MN1} 430 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 290 400 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 310 430 0 1 {name=l13 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 270 400 0 0 {name=l14 sig_type=std_logic lab=CSELB}
C {lab_pin.sym} 310 370 0 1 {name=l15 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 310 400 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {as MP1} 430 365 0 0 0.25 0.25 {}
