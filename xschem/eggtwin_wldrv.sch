v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {eggtwin_wldrv: one wordline segment (four cells of one word group).
WL = NOR(RWLB, WSELB). The NOR2 is the driver: its load is four cells'
access gates and 10 um of wire, about 3 fF.} -200 -130 0 0 0.35 0.35 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=RWLB}
C {ipin.sym} 0 40 0 0 {name=p2 lab=WSELB}
C {opin.sym} 0 80 0 0 {name=p3 lab=WL}
C {iopin.sym} 0 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} 0 160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 290 40 0 0 {name=MP1 L=0.18 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 310 70 0 1 {name=l1 sig_type=std_logic lab=N1}
C {lab_pin.sym} 270 40 0 0 {name=l2 sig_type=std_logic lab=RWLB}
C {lab_pin.sym} 310 10 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 310 40 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {series pull-up, 2.0/0.18 um: off in standby in every segment (the
segment low), so longer than minimum (0.24 nA/um off at ff, 70 C, 1.26 V
against 7.3 nA/um at 0.15 um) and wider to keep the rise (14.6 uA/um on at
ss, 0 C, 1.14 V against 24.4 uA/um)} 450 5 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 290 160 0 0 {name=MP2 L=0.18 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 310 190 0 1 {name=l5 sig_type=std_logic lab=WL}
C {lab_pin.sym} 270 160 0 0 {name=l6 sig_type=std_logic lab=WSELB}
C {lab_pin.sym} 310 130 0 1 {name=l7 sig_type=std_logic lab=N1}
C {lab_pin.sym} 310 160 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {the late input (word select) next to the output} 450 125 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 290 280 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 310 250 0 1 {name=l9 sig_type=std_logic lab=WL}
C {lab_pin.sym} 270 280 0 0 {name=l10 sig_type=std_logic lab=RWLB}
C {lab_pin.sym} 310 310 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 310 280 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {holds the segment low when the row is not selected} 450 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 290 400 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 310 370 0 1 {name=l13 sig_type=std_logic lab=WL}
C {lab_pin.sym} 270 400 0 0 {name=l14 sig_type=std_logic lab=WSELB}
C {lab_pin.sym} 310 430 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 310 400 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {pulls the segment low when WLEN falls} 450 365 0 0 0.25 0.25 {}
