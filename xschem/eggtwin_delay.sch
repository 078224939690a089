v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {eggtwin_delay: sense-enable buffer from the dummy segment's far end, with
no delay of its own: at fs, 70 C, 1.14 V the data lines already split by
about 100 mV when the dummy segment is at half rail, and every gate between
the dummy segment and SAE raises the split at the slow corners, where the
kit's high-threshold PMOS are slowest. MN1 1.68 um. MP2, off in standby
with the full rail across it, is a long (0.25 um) standard-threshold device
rather than a high-threshold one. With the 4x and 8x SAE gates of eggtwin_ctrl
(model bench, block benches at 0.2 ns steps): split at SAE 536.6 mV at
ss_cold and 346.3 mV at fs_hot, against 560.3 and 341.5 mV with the earlier
0.84 um NMOS, 3.36/0.15 um high-threshold PMOS and 2x and 4x gates.} -200 -180 0 0 0.35 0.35 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=IN}
C {opin.sym} 0 40 0 0 {name=p2 lab=OUT}
C {iopin.sym} 0 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} 0 120 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 230 40 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 250 70 0 1 {name=l1 sig_type=std_logic lab=N1}
C {lab_pin.sym} 210 40 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 250 10 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 250 40 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {fast reset} 390 5 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 590 40 0 0 {name=MN1 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 610 10 0 1 {name=l5 sig_type=std_logic lab=N1}
C {lab_pin.sym} 570 40 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 610 70 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 610 40 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {1.68/0.15 um: fast (no added delay)} 750 5 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 230 160 0 0 {name=MP2 L=0.25 W=6.72 nf=1 mult=1 ad=1.949 as=1.949 pd=14.02 ps=14.02 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 190 0 1 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 210 160 0 0 {name=l10 sig_type=std_logic lab=N1}
C {lab_pin.sym} 250 130 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 250 160 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {6.72/0.25 um standard threshold: long for standby (DR5), fast at ss, 0 C} 390 125 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 590 160 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 610 130 0 1 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 570 160 0 0 {name=l14 sig_type=std_logic lab=N1}
C {lab_pin.sym} 610 190 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 610 160 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {fast} 750 125 0 0 0.25 0.25 {}
