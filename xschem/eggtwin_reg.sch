v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {eggtwin_reg: rising-edge static register on an outside clock pair (CK and
its complement CKB, one inverter for all the registers that share CK).
Master (DB through MN2/MP2 to M) open while CK is low, held by the clocked
inverter MP4/MP5/MN4/MN5 while CK is high; slave (MB through MN6/MP6 to S)
open while CK is high, held by MP8/MP9/MN8/MN9 while CK is low; Q = S.
Against the kit's dfxtp_1 it has no clock inverters of its own, whose
charge every cycle was the largest share of the control block's read
energy: its clock pins carry eight minimum gates. In the control block's
eight registers it took 0.17 pJ off each read of the energy bench (tt,
1.2 V, the kit cells extracted). PMOS high-threshold, as the kit's cells: little standby current.} 0 -330 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=CK}
C {ipin.sym} -300 40 0 0 {name=p2 lab=CKB}
C {ipin.sym} -300 80 0 0 {name=p3 lab=D}
C {opin.sym} -300 120 0 0 {name=p4 lab=Q}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=DB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=DB}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 220 0 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 240 30 0 1 {name=l9 sig_type=std_logic lab=M}
C {lab_pin.sym} 200 0 0 0 {name=l10 sig_type=std_logic lab=CK}
C {lab_pin.sym} 240 -30 0 1 {name=l11 sig_type=std_logic lab=DB}
C {lab_pin.sym} 240 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 220 200 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 170 0 1 {name=l13 sig_type=std_logic lab=M}
C {lab_pin.sym} 200 200 0 0 {name=l14 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 240 230 0 1 {name=l15 sig_type=std_logic lab=DB}
C {lab_pin.sym} 240 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 0 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 460 30 0 1 {name=l17 sig_type=std_logic lab=MB}
C {lab_pin.sym} 420 0 0 0 {name=l18 sig_type=std_logic lab=M}
C {lab_pin.sym} 460 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 200 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 170 0 1 {name=l21 sig_type=std_logic lab=MB}
C {lab_pin.sym} 420 200 0 0 {name=l22 sig_type=std_logic lab=M}
C {lab_pin.sym} 460 230 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 660 0 0 0 {name=MP5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 680 30 0 1 {name=l25 sig_type=std_logic lab=P4}
C {lab_pin.sym} 640 0 0 0 {name=l26 sig_type=std_logic lab=MB}
C {lab_pin.sym} 680 -30 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 660 200 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 170 0 1 {name=l29 sig_type=std_logic lab=N4}
C {lab_pin.sym} 640 200 0 0 {name=l30 sig_type=std_logic lab=MB}
C {lab_pin.sym} 680 230 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 880 0 0 0 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 900 30 0 1 {name=l33 sig_type=std_logic lab=M}
C {lab_pin.sym} 860 0 0 0 {name=l34 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 900 -30 0 1 {name=l35 sig_type=std_logic lab=P4}
C {lab_pin.sym} 900 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 200 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 170 0 1 {name=l37 sig_type=std_logic lab=M}
C {lab_pin.sym} 860 200 0 0 {name=l38 sig_type=std_logic lab=CK}
C {lab_pin.sym} 900 230 0 1 {name=l39 sig_type=std_logic lab=N4}
C {lab_pin.sym} 900 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 0 0 0 {name=MP6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1120 30 0 1 {name=l41 sig_type=std_logic lab=S}
C {lab_pin.sym} 1080 0 0 0 {name=l42 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1120 -30 0 1 {name=l43 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1120 0 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l45 sig_type=std_logic lab=S}
C {lab_pin.sym} 1080 200 0 0 {name=l46 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1120 230 0 1 {name=l47 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1120 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1320 0 0 0 {name=MP7 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1340 30 0 1 {name=l49 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1300 0 0 0 {name=l50 sig_type=std_logic lab=S}
C {lab_pin.sym} 1340 -30 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 0 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 200 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 170 0 1 {name=l53 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1300 200 0 0 {name=l54 sig_type=std_logic lab=S}
C {lab_pin.sym} 1340 230 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 200 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1540 0 0 0 {name=MP9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1560 30 0 1 {name=l57 sig_type=std_logic lab=P8}
C {lab_pin.sym} 1520 0 0 0 {name=l58 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1560 -30 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 0 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1540 200 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 170 0 1 {name=l61 sig_type=std_logic lab=N8}
C {lab_pin.sym} 1520 200 0 0 {name=l62 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1560 230 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 200 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1760 0 0 0 {name=MP8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1780 30 0 1 {name=l65 sig_type=std_logic lab=S}
C {lab_pin.sym} 1740 0 0 0 {name=l66 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1780 -30 0 1 {name=l67 sig_type=std_logic lab=P8}
C {lab_pin.sym} 1780 0 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1760 200 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 170 0 1 {name=l69 sig_type=std_logic lab=S}
C {lab_pin.sym} 1740 200 0 0 {name=l70 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1780 230 0 1 {name=l71 sig_type=std_logic lab=N8}
C {lab_pin.sym} 1780 200 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1980 0 0 0 {name=MP10 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2000 30 0 1 {name=l73 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1960 0 0 0 {name=l74 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2000 -30 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 0 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1980 200 0 0 {name=MN10 L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 1 {name=l77 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1960 200 0 0 {name=l78 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2000 230 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2000 200 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {Sizes: minimum (0.42 um) throughout, the slave inverter's PMOS 0.64 um and
the output inverter 0.65 / 1.0 um, as the kit's dfxtp_1, whose Q drives an
address line of the same load (the predecoder's inputs).
Hold: the master closes when CKB falls, one inverter after CK; inputs
launched at CLK rise by kit flip-flops change later than that (the read-back
benches write and read right at every corner). Inputs that change at CLK
fall (the March C- controller's) cross the falling edge, when both pass
gates are open until CKB rises: not simulated on transistors.} 0 420 0 0 0.25 0.25 {}
