v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {eggtwin_delay: the sense-enable chain, started by the replica bitline RBL
(netlist/eggtwin_replica.spice: eight cells of fixed data on a line of the
real bitline's sixteen cells, raised by the replica row in reads). IN is
RBL; OUT (CHN) falls once RBL has fallen past the detector's threshold, and
eggtwin_ctrl's set NAND then raises SAE. The replica's eight cells discharge
RBL about eight times faster than one cell its bitline, so the detector's
crossing (about VDD - |Vtp|) comes when the data lines have split by about
an eighth of that, and the two gates after it add the rest: the chain's
start follows the cell's read current at every corner and in both modes.
Only the two gates and the SAE NAND are not tracked, so they are fast.
Both stages are static, and RBL is held at the rail by its precharge
between reads (CHN high, SAE low).} -200 -260 0 0 0.35 0.35 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=IN}
C {opin.sym} 0 40 0 0 {name=p2 lab=OUT}
C {iopin.sym} 0 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} 0 120 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 230 40 0 0 {name=MP1 L=0.18 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 70 0 1 {name=l1 sig_type=std_logic lab=N1}
C {lab_pin.sym} 210 40 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 250 10 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 250 40 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {detector: 12/0.18 um standard threshold, against a weak MN1, so N1 rises
as soon as RBL is |Vtp| below the rail (the crossing does not move with
the rail, so the split at SAE changes little between modes); off in standby
with the full rail across it: 0.18 um long (0.22 nA at ff, 70 C, 1.26 V),
as the segment drivers' PMOS. Its gate is part of RBL's load} 390 5 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 590 40 0 0 {name=MN1 L=1.0 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 610 10 0 1 {name=l5 sig_type=std_logic lab=N1}
C {lab_pin.sym} 570 40 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 610 70 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 610 40 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {0.42/1.0 um: weak, so that the detector's threshold sits high; it
resets N1 once RBL is precharged, long before the next cycle} 750 5 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 230 160 0 0 {name=MP2 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 190 0 1 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 210 160 0 0 {name=l10 sig_type=std_logic lab=N1}
C {lab_pin.sym} 250 130 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 250 160 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {reset only (OUT back high after the precharge), into the set NAND's and
the four word selects' gates (about 80 fF): 4 um, or the next read finds SAE
still high at 0.97 V, sf, 0 C; on in standby, so short} 390 125 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 590 160 0 0 {name=MN2 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 610 130 0 1 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 570 160 0 0 {name=l14 sig_type=std_logic lab=N1}
C {lab_pin.sym} 610 190 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 610 160 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {8 um: pulls OUT down into the set NAND's 32 um PMOS gate (about 50 fF)} 750 125 0 0 0.25 0.25 {}
