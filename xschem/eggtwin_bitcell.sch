v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {eggtwin_bitcell: 7T coupling bitcell (6T + link), after "Processor Coupling
Architecture for Aggressive Voltage Scaling on Multicores", section 2.1.
Q is the BL-side node. The link joins Q to X (the partner row's node on the
same bitline side) when CL is high.} 100 -170 0 0 0.35 0.35 {}
C {iopin.sym} 140 40 3 0 {name=p1 lab=BL}
C {iopin.sym} 860 40 3 0 {name=p2 lab=BLB}
C {ipin.sym} 200 80 0 0 {name=p3 lab=WL}
C {ipin.sym} 200 600 0 0 {name=p4 lab=CL}
C {iopin.sym} 220 440 0 1 {name=p5 lab=Q}
C {iopin.sym} 760 440 0 0 {name=p6 lab=QB}
C {iopin.sym} 300 680 1 0 {name=p7 lab=X}
C {iopin.sym} 340 120 0 1 {name=p8 lab=VDD}
C {iopin.sym} 340 480 0 1 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 260 1 0 {name=MA1 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 750 300 3 1 {name=MA2 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 1 {name=MD1 L=0.15 W=1.12 nf=1 mult=1 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MD2 L=0.15 W=1.12 nf=1 mult=1 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 1 {name=MU1 L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MU2 L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 600 0 0 {name=ML L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 330 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 750 370 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 600 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {MU1, MU2 pull-up: minimum width, 1.5 um long: a weak load raises the margin ratio
(cell 0.42/0.42 um: 1.15 x at 0.25 um, 1.20 x at 1.0 um, tt, 1.2 V), eases
the coupled write against two pull-ups, and leaks far below the 0.011 nA of
a 0.25 um device at ff, 70 C, 1.26 V} 920 110 0 0 0.25 0.25 {}
T {MA1, MA2 access: 1.0 um; with the 1.12 um pull-down a cell ratio of 1.12. The
access device is kept wide against the pull-down, so that the single
cell's read margin lies where the ratio still moves it and the coupled pair
(two inverters against one access device) gains over 1.2 x at tt, 1.2 V.
Twice the minimum area of access and pull-down halves the variance of the
coupled margin at sf, 0 C, 1.14 V, the worst corner} 920 210 0 0 0.25 0.25 {}
T {MD1, MD2 pull-down: 1.12 um, the balance of two rows at the two rails (access
1.0 um, pull-up 0.42/1.5 um; rsnm and rsnm_normal, 50 mismatch samples):
normal-mode read SNM at ff, 70 C, 1.98 V (mean - 3 sigma, floor 50 mV)
against the margin ratio at tt, 1.2 V (floor 1.2 x). 0.84 um: 20.2 mV;
1.0 um: 71.6 mV, 1.239 x; 1.12 um: 100.6 mV, 1.229 x; 1.26 um: 129.2 mV,
1.218 x. 1.12 um keeps both rows clear of their floors by a like share
(coupled pair at sf, 0 C, 1.14 V: 135.9 mV)} 920 360 0 0 0.25 0.25 {}
T {ML link: 2 x the pull-down; the margin ratio moves little with it (1, 2, 3 x
the pull-down: 1.231, 1.254, 1.260 x at tt, 1.2 V), since the read disturb
is small} 400 580 0 0 0.25 0.25 {}
N 350 200 380 200 {}
N 350 120 350 200 {}
N 350 400 380 400 {}
N 350 400 350 480 {}
N 620 200 650 200 {}
N 650 120 650 200 {}
N 620 400 650 400 {}
N 650 400 650 480 {}
N 340 120 350 120 {}
N 350 120 380 120 {}
N 380 120 620 120 {}
N 620 120 650 120 {}
N 340 480 350 480 {}
N 350 480 380 480 {}
N 380 480 620 480 {}
N 620 480 650 480 {}
N 380 120 380 170 {}
N 620 120 620 170 {}
N 380 430 380 480 {}
N 620 430 620 480 {}
N 380 230 380 280 {}
N 380 280 380 370 {}
N 620 230 620 320 {}
N 620 320 620 370 {}
N 420 200 440 200 {}
N 440 200 440 320 {}
N 440 320 440 400 {}
N 420 400 440 400 {}
N 560 200 580 200 {}
N 560 200 560 280 {}
N 560 280 560 400 {}
N 560 400 580 400 {}
N 380 280 560 280 {}
N 440 320 620 320 {}
N 280 280 300 280 {}
N 300 280 380 280 {}
N 250 80 250 240 {}
N 140 280 220 280 {}
N 250 280 250 330 {}
N 620 320 680 320 {}
N 680 320 720 320 {}
N 750 80 750 280 {}
N 780 320 860 320 {}
N 750 320 750 370 {}
N 200 80 250 80 {}
N 250 80 750 80 {}
N 140 40 140 280 {}
N 860 40 860 320 {}
N 300 280 300 440 {}
N 300 440 300 570 {}
N 200 600 260 600 {}
N 300 630 300 680 {}
N 220 440 300 440 {}
N 680 320 680 440 {}
N 680 440 760 440 {}
