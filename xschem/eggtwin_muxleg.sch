v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {eggtwin_muxleg: one leg of the 4:1 column mux, transmission gates from the
column's bitlines to the slice's data lines.} 100 -100 0 0 0.35 0.35 {}
C {iopin.sym} 440 180 3 0 {name=p1 lab=BL}
C {iopin.sym} 1040 180 3 0 {name=p2 lab=BLB}
C {iopin.sym} 440 420 1 0 {name=p3 lab=DL}
C {iopin.sym} 1040 420 1 0 {name=p4 lab=DLB}
C {ipin.sym} 100 500 0 0 {name=p5 lab=CSEL}
C {ipin.sym} 100 120 0 0 {name=p6 lab=CSELB}
C {iopin.sym} 100 600 0 1 {name=p7 lab=VDD}
C {iopin.sym} 100 640 0 1 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 300 2 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1180 300 2 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 300 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 300 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 300 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 300 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {MN1, MN2 write path: with the write driver
it holds BL below 100 mV against two pull-
ups (sf, 0 C)} 250 540 0 0 0.25 0.25 {}
T {MP1, MP2 passes the high side, so that the
data lines follow a precharged bitline} 850 540 0 0 0.25 0.25 {}
N 320 300 360 300 {}
N 520 300 560 300 {}
N 320 240 320 270 {}
N 320 240 440 240 {}
N 440 240 560 240 {}
N 560 240 560 270 {}
N 320 330 320 360 {}
N 320 360 440 360 {}
N 440 360 560 360 {}
N 560 330 560 360 {}
N 440 180 440 240 {}
N 440 360 440 420 {}
N 260 300 260 500 {}
N 260 300 280 300 {}
N 620 120 620 300 {}
N 600 300 620 300 {}
N 920 300 960 300 {}
N 1120 300 1160 300 {}
N 920 240 920 270 {}
N 920 240 1040 240 {}
N 1040 240 1160 240 {}
N 1160 240 1160 270 {}
N 920 330 920 360 {}
N 920 360 1040 360 {}
N 1040 360 1160 360 {}
N 1160 330 1160 360 {}
N 1040 180 1040 240 {}
N 1040 360 1040 420 {}
N 860 300 860 500 {}
N 860 300 880 300 {}
N 1220 120 1220 300 {}
N 1200 300 1220 300 {}
N 100 500 260 500 {}
N 260 500 860 500 {}
N 100 120 620 120 {}
N 620 120 1220 120 {}
