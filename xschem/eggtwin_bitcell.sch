v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {eggtwin_bitcell: 7T coupling bitcell (6T + link), after "Processor Coupling
Architecture for Aggressive Voltage Scaling on Multicores", section 2.1.
Q is the BL-side node. The link joins Q to X (the partner row's node on the
same bitline side) when CL is high.} -200 -150 0 0 0.35 0.35 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=BL}
C {iopin.sym} 0 40 0 0 {name=p2 lab=BLB}
C {ipin.sym} 0 80 0 0 {name=p3 lab=WL}
C {ipin.sym} 0 120 0 0 {name=p4 lab=CL}
C {iopin.sym} 0 160 0 0 {name=p5 lab=Q}
C {iopin.sym} 0 200 0 0 {name=p6 lab=QB}
C {iopin.sym} 0 240 0 0 {name=p7 lab=X}
C {iopin.sym} 0 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} 0 320 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 230 40 0 0 {name=MA1 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 10 0 1 {name=l1 sig_type=std_logic lab=Q}
C {lab_pin.sym} 210 40 0 0 {name=l2 sig_type=std_logic lab=WL}
C {lab_pin.sym} 250 70 0 1 {name=l3 sig_type=std_logic lab=BL}
C {lab_pin.sym} 250 40 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {access: 1.0 um; with the 1.12 um pull-down a cell ratio of 1.12. The
access device is kept wide against the pull-down, so that the single
cell's read margin lies where the ratio still moves it and the coupled pair
(two inverters against one access device) gains over 1.2 x at tt, 1.2 V.
Twice the minimum area of access and pull-down halves the variance of the
coupled margin at sf, 0 C, 1.14 V, the worst corner} 390 5 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 230 160 0 0 {name=MA2 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 130 0 1 {name=l5 sig_type=std_logic lab=QB}
C {lab_pin.sym} 210 160 0 0 {name=l6 sig_type=std_logic lab=WL}
C {lab_pin.sym} 250 190 0 1 {name=l7 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 250 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 230 280 0 0 {name=MD1 L=0.15 W=1.12 nf=1 mult=1 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 250 0 1 {name=l9 sig_type=std_logic lab=Q}
C {lab_pin.sym} 210 280 0 0 {name=l10 sig_type=std_logic lab=QB}
C {lab_pin.sym} 250 310 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 250 280 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {pull-down: 1.12 um, the balance of two rows at the two rails (access
1.0 um, pull-up 0.42/1.5 um; rsnm and rsnm_normal, 50 mismatch samples):
normal-mode read SNM at ff, 70 C, 1.98 V (mean - 3 sigma, floor 50 mV)
against the margin ratio at tt, 1.2 V (floor 1.2 x). 0.84 um: 20.2 mV;
1.0 um: 71.6 mV, 1.239 x; 1.12 um: 100.6 mV, 1.229 x; 1.26 um: 129.2 mV,
1.218 x. 1.12 um keeps both rows clear of their floors by a like share
(coupled pair at sf, 0 C, 1.14 V: 135.9 mV)} 390 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 230 400 0 0 {name=MD2 L=0.15 W=1.12 nf=1 mult=1 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 370 0 1 {name=l13 sig_type=std_logic lab=QB}
C {lab_pin.sym} 210 400 0 0 {name=l14 sig_type=std_logic lab=Q}
C {lab_pin.sym} 250 430 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 250 400 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 230 520 0 0 {name=MU1 L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 550 0 1 {name=l17 sig_type=std_logic lab=Q}
C {lab_pin.sym} 210 520 0 0 {name=l18 sig_type=std_logic lab=QB}
C {lab_pin.sym} 250 490 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 250 520 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {pull-up: minimum width, 1.5 um long: a weak load raises the margin ratio
(cell 0.42/0.42 um: 1.15 x at 0.25 um, 1.20 x at 1.0 um, tt, 1.2 V), eases
the coupled write against two pull-ups, and leaks far below the 0.011 nA of
a 0.25 um device at ff, 70 C, 1.26 V} 390 485 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 230 640 0 0 {name=MU2 L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 670 0 1 {name=l21 sig_type=std_logic lab=QB}
C {lab_pin.sym} 210 640 0 0 {name=l22 sig_type=std_logic lab=Q}
C {lab_pin.sym} 250 610 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 250 640 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 230 760 0 0 {name=ML L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 730 0 1 {name=l25 sig_type=std_logic lab=Q}
C {lab_pin.sym} 210 760 0 0 {name=l26 sig_type=std_logic lab=CL}
C {lab_pin.sym} 250 790 0 1 {name=l27 sig_type=std_logic lab=X}
C {lab_pin.sym} 250 760 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {link: 2 x the pull-down; the margin ratio moves little with it (1, 2, 3 x
the pull-down: 1.231, 1.254, 1.260 x at tt, 1.2 V), since the read disturb
is small} 390 725 0 0 0.25 0.25 {}
