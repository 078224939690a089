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
data-line precharge.} 60 -160 0 0 0.35 0.35 {}
C {opin.sym} 780 380 0 0 {name=p1 lab=DL}
C {opin.sym} 1180 380 0 0 {name=p2 lab=DLB}
C {ipin.sym} 80 360 0 0 {name=p3 lab=D}
C {ipin.sym} 80 820 0 0 {name=p4 lab=WEN}
C {iopin.sym} 80 960 0 1 {name=p5 lab=VDD}
C {iopin.sym} 80 1000 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 300 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 420 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 760 0 0 {name=MEP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 880 0 0 {name=MEN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 440 0 0 {name=MW0 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 560 0 0 {name=MD0 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 320 0 0 {name=MU0 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 200 0 0 {name=MV0 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 440 0 0 {name=MW1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 560 0 0 {name=MD1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 320 0 0 {name=MU1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MV1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 200 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 320 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 440 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 560 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 120 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 610 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 660 260 0 0 {name=lw1 sig_type=std_logic lab=P0}
C {lab_wire.sym} 660 500 0 0 {name=lw2 sig_type=std_logic lab=N0}
C {lab_pin.sym} 600 320 0 0 {name=l7 sig_type=std_logic lab=WENB}
C {lab_pin.sym} 600 440 0 0 {name=l8 sig_type=std_logic lab=WEN}
C {lab_pin.sym} 1100 200 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 320 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 440 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 560 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 120 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 610 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1060 260 0 0 {name=lw3 sig_type=std_logic lab=P1}
C {lab_wire.sym} 1060 500 0 0 {name=lw4 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1000 320 0 0 {name=l15 sig_type=std_logic lab=WENB}
C {lab_pin.sym} 1000 440 0 0 {name=l16 sig_type=std_logic lab=WEN}
C {lab_pin.sym} 300 300 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 420 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 250 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 470 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 400 360 0 0 {name=lw5 sig_type=std_logic lab=DB}
C {lab_pin.sym} 300 760 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 880 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 710 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 930 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 820 0 1 {name=l25 sig_type=std_logic lab=WENB}
T {MIP, MIN data inverter: DB = not D. MIP high-threshold
(0.84/0.15): with D = 1 in standby it is off with the full
rail across it (DB low); at 0.15 um long its gate loads D as
a standard device's does, where 0.25 um would add 2/3} 380 420 0 0 0.25 0.25 {}
T {MEP, MEN enable inverter: WENB = not WEN. MEP standard:
on in standby (WEN low)} 380 800 0 0 0.25 0.25 {}
T {MW0, MW1 pull-down, two-high stack 2 um each:
about 1 um, with the mux leg below 100 mV
against two pull-ups; MD0, MD1 pull-down data} 1240 440 0 0 0.25 0.25 {}
T {MU0, MU1 pull-up of the high side, as strong
as the pull-down; MV0, MV1 pull-up data. In standby
MU0, MU1 are off (WENB high) and MV0 or MV1 (the one
whose gate, DB or D, is high), but with no voltage across
them: DL and DLB sit at VDD through the data-line
precharge (PREB low) and P0, P1 at VDD, so they do not
leak; left standard, since a high-threshold or 0.25 um
device at the same width would leave the write's
pull-up a third as strong or less at ss, 0 C, 1.14 V} 1240 200 0 0 0.25 0.25 {}
N 660 200 700 200 {}
N 660 320 700 320 {}
N 660 440 700 440 {}
N 660 560 700 560 {}
N 660 120 660 170 {}
N 660 590 660 610 {}
N 660 230 660 260 {}
N 660 260 660 290 {}
N 660 350 660 380 {}
N 660 380 660 410 {}
N 660 380 780 380 {}
N 660 470 660 500 {}
N 660 500 660 530 {}
N 540 200 620 200 {}
N 540 200 540 360 {}
N 540 360 540 560 {}
N 540 560 620 560 {}
N 600 320 620 320 {}
N 600 440 620 440 {}
N 1060 200 1100 200 {}
N 1060 320 1100 320 {}
N 1060 440 1100 440 {}
N 1060 560 1100 560 {}
N 1060 120 1060 170 {}
N 1060 590 1060 610 {}
N 1060 230 1060 260 {}
N 1060 260 1060 290 {}
N 1060 350 1060 380 {}
N 1060 380 1060 410 {}
N 1060 380 1180 380 {}
N 1060 470 1060 500 {}
N 1060 500 1060 530 {}
N 940 200 1020 200 {}
N 940 200 940 560 {}
N 940 560 1020 560 {}
N 1000 320 1020 320 {}
N 1000 440 1020 440 {}
N 260 300 300 300 {}
N 260 420 300 420 {}
N 260 250 260 270 {}
N 260 450 260 470 {}
N 260 330 260 360 {}
N 260 360 260 390 {}
N 200 300 220 300 {}
N 200 300 200 360 {}
N 200 360 200 420 {}
N 200 420 220 420 {}
N 80 360 120 360 {}
N 120 360 200 360 {}
N 260 360 400 360 {}
N 400 360 540 360 {}
N 120 360 120 660 {}
N 120 660 940 660 {}
N 940 560 940 660 {}
N 260 760 300 760 {}
N 260 880 300 880 {}
N 260 710 260 730 {}
N 260 910 260 930 {}
N 260 790 260 820 {}
N 260 820 260 850 {}
N 200 760 220 760 {}
N 200 760 200 820 {}
N 200 820 200 880 {}
N 200 880 220 880 {}
N 80 820 200 820 {}
N 260 820 340 820 {}
