v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {eggtwin_precharge: bitline precharge and equaliser, active while PREB is low.} -200 -90 0 0 0.35 0.35 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=BL}
C {iopin.sym} 0 40 0 0 {name=p2 lab=BLB}
C {ipin.sym} 0 80 0 0 {name=p3 lab=PREB}
C {iopin.sym} 0 120 0 0 {name=p4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 280 40 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 70 0 1 {name=l1 sig_type=std_logic lab=BL}
C {lab_pin.sym} 260 40 0 0 {name=l2 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 300 10 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 40 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {precharge: 2 x minimum, restores a bitline of about 10 fF within 1 ns at ss,
1.14 V} 440 5 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 160 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 190 0 1 {name=l5 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 260 160 0 0 {name=l6 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 300 130 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 160 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {precharge, as MP1} 440 125 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 280 0 0 {name=MEQ L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 310 0 1 {name=l9 sig_type=std_logic lab=BL}
C {lab_pin.sym} 260 280 0 0 {name=l10 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 300 250 0 1 {name=l11 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 300 280 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {equaliser: minimum, only evens out the small split that is left} 440 245 0 0 0.25 0.25 {}
