v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {eggtwin_wdrv: write driver of one slice: two tri-state inverters. While WEN
is high, D = 1 drives DL high and DLB low (Q = 1 on the BL side), D = 0 the
reverse; both data lines are driven, so the high side does not float at a
threshold below the rail. While WEN is low both are released to the
data-line precharge.} -200 -170 0 0 0.35 0.35 {}
C {opin.sym} 0 0 0 0 {name=p1 lab=DL}
C {opin.sym} 0 40 0 0 {name=p2 lab=DLB}
C {ipin.sym} 0 80 0 0 {name=p3 lab=D}
C {ipin.sym} 0 120 0 0 {name=p4 lab=WEN}
C {iopin.sym} 0 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 40 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 70 0 1 {name=l1 sig_type=std_logic lab=DB}
C {lab_pin.sym} 240 40 0 0 {name=l2 sig_type=std_logic lab=D}
C {lab_pin.sym} 280 10 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 40 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {data inverter} 420 5 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 40 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 10 0 1 {name=l5 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1220 40 0 0 {name=l6 sig_type=std_logic lab=D}
C {lab_pin.sym} 1260 70 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 40 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {data inverter} 1400 5 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 160 0 0 {name=MEP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l9 sig_type=std_logic lab=WENB}
C {lab_pin.sym} 240 160 0 0 {name=l10 sig_type=std_logic lab=WEN}
C {lab_pin.sym} 280 130 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 160 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {enable inverter} 420 125 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 160 0 0 {name=MEN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 130 0 1 {name=l13 sig_type=std_logic lab=WENB}
C {lab_pin.sym} 1220 160 0 0 {name=l14 sig_type=std_logic lab=WEN}
C {lab_pin.sym} 1260 190 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 160 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {enable inverter} 1400 125 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 280 0 0 {name=MW0 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 250 0 1 {name=l17 sig_type=std_logic lab=DL}
C {lab_pin.sym} 240 280 0 0 {name=l18 sig_type=std_logic lab=WEN}
C {lab_pin.sym} 280 310 0 1 {name=l19 sig_type=std_logic lab=N0}
C {lab_pin.sym} 280 280 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {pull-down, two-high stack 2 um each: about 1 um, with the mux leg below 100 mV
against two pull-ups} 420 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 280 0 0 {name=MD0 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 250 0 1 {name=l21 sig_type=std_logic lab=N0}
C {lab_pin.sym} 1220 280 0 0 {name=l22 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1260 310 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 280 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {pull-down data} 1400 245 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=MU0 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 430 0 1 {name=l25 sig_type=std_logic lab=DL}
C {lab_pin.sym} 240 400 0 0 {name=l26 sig_type=std_logic lab=WENB}
C {lab_pin.sym} 280 370 0 1 {name=l27 sig_type=std_logic lab=P0}
C {lab_pin.sym} 280 400 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {pull-up of the high side, as strong as the pull-down} 420 365 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 400 0 0 {name=MV0 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 430 0 1 {name=l29 sig_type=std_logic lab=P0}
C {lab_pin.sym} 1220 400 0 0 {name=l30 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1260 370 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 400 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {pull-up data} 1400 365 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 520 0 0 {name=MW1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 490 0 1 {name=l33 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 240 520 0 0 {name=l34 sig_type=std_logic lab=WEN}
C {lab_pin.sym} 280 550 0 1 {name=l35 sig_type=std_logic lab=N1}
C {lab_pin.sym} 280 520 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {as MW0} 420 485 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 520 0 0 {name=MD1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 490 0 1 {name=l37 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1220 520 0 0 {name=l38 sig_type=std_logic lab=D}
C {lab_pin.sym} 1260 550 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 520 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {as MD0} 1400 485 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 640 0 0 {name=MU1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 670 0 1 {name=l41 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 240 640 0 0 {name=l42 sig_type=std_logic lab=WENB}
C {lab_pin.sym} 280 610 0 1 {name=l43 sig_type=std_logic lab=P1}
C {lab_pin.sym} 280 640 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {as MU0} 420 605 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 640 0 0 {name=MV1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 670 0 1 {name=l45 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1220 640 0 0 {name=l46 sig_type=std_logic lab=D}
C {lab_pin.sym} 1260 610 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 640 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {as MV0} 1400 605 0 0 0.25 0.25 {}
