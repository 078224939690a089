v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {eggtwin_wldrv: one wordline segment (four cells of one word group).
WL = NOR(RWLB, WSELB). The NOR2 is the driver: its load is four cells'
access gates and 10 um of wire, about 3 fF.} 100 -120 0 0 0.35 0.35 {}
C {ipin.sym} 240 200 0 0 {name=p1 lab=RWLB}
C {ipin.sym} 240 400 0 0 {name=p2 lab=WSELB}
C {opin.sym} 780 400 0 0 {name=p3 lab=WL}
C {iopin.sym} 300 100 0 1 {name=p4 lab=VDD}
C {iopin.sym} 520 600 1 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MP1 L=0.18 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 320 0 0 {name=MP2 L=0.18 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 480 0 1 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 200 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 320 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 480 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 480 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 420 260 0 0 {name=lw1 sig_type=std_logic lab=N1}
T {MP1 series pull-up, 2.0/0.18 um: off in standby in every
segment (the segment low), so longer than minimum (0.24
nA/um off at ff, 70 C, 1.26 V against 7.3 nA/um at 0.15 um)
and wider to keep the rise (14.6 uA/um on at ss, 0 C, 1.14 V
against 24.4 uA/um)} 760 160 0 0 0.25 0.25 {}
T {MP2 the late input (word select) next to the output} 760 280 0 0 0.25 0.25 {}
T {MN1 holds the segment low when the row is not selected; MN2
pulls the segment low when WLEN falls} 760 440 0 0 0.25 0.25 {}
N 300 100 420 100 {}
N 420 200 480 200 {}
N 420 320 480 320 {}
N 420 480 460 480 {}
N 580 480 620 480 {}
N 420 100 420 170 {}
N 420 230 420 260 {}
N 420 260 420 290 {}
N 420 350 420 400 {}
N 420 400 420 450 {}
N 420 400 620 400 {}
N 620 400 620 450 {}
N 420 510 420 540 {}
N 420 540 520 540 {}
N 520 540 620 540 {}
N 620 510 620 540 {}
N 520 540 520 600 {}
N 240 200 320 200 {}
N 320 200 380 200 {}
N 320 200 320 660 {}
N 320 660 700 660 {}
N 700 480 700 660 {}
N 660 480 700 480 {}
N 240 400 360 400 {}
N 360 320 380 320 {}
N 360 320 360 400 {}
N 360 400 360 480 {}
N 360 480 380 480 {}
N 620 400 780 400 {}
