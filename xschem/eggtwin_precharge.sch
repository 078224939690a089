v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {eggtwin_precharge: bitline precharge and equaliser, active while PREB is low.} 100 -80 0 0 0.35 0.35 {}
C {iopin.sym} 200 40 3 0 {name=p1 lab=BL}
C {iopin.sym} 600 40 3 0 {name=p2 lab=BLB}
C {ipin.sym} 340 270 0 0 {name=p3 lab=PREB}
C {iopin.sym} 400 80 3 0 {name=p4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 1 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 320 1 0 {name=MEQ L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 200 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 200 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 370 0 0 {name=l3 sig_type=std_logic lab=VDD}
T {MP1, MP2 precharge: 2 x minimum, restores a
bitline of about 10 fF within 1 ns at ss, 1.14 V} 680 160 0 0 0.25 0.25 {}
T {MEQ equaliser: minimum, only evens out the small
split that is left} 680 310 0 0 0.25 0.25 {}
N 240 200 280 200 {}
N 520 200 560 200 {}
N 280 120 280 170 {}
N 280 120 400 120 {}
N 400 120 520 120 {}
N 520 120 520 170 {}
N 400 80 400 120 {}
N 280 230 280 250 {}
N 200 250 280 250 {}
N 520 230 520 250 {}
N 520 250 600 250 {}
N 320 200 400 200 {}
N 400 200 480 200 {}
N 400 200 400 270 {}
N 400 270 400 300 {}
N 340 270 400 270 {}
N 200 340 370 340 {}
N 430 340 600 340 {}
N 400 340 400 370 {}
N 200 40 200 250 {}
N 200 250 200 340 {}
N 600 40 600 250 {}
N 600 250 600 340 {}
