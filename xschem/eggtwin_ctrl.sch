v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {eggtwin_ctrl: input registers, decode-ready replica, phase logic,
read-done latch, sense-enable gating and the CL buffer. Kit cells
(sky130_fd_sc_hd), whose PMOS are high-threshold: little standby current;
the latch's set NAND (SAE) is drawn from devices, since it lies on the
read path after the replica (below).} -200 -130 0 0 0.35 0.35 {}
T {Kit cells: VGND = VSS, VNB = VSS, VPB = VDD, VPWR = VDD} -200 -40 0 0 0.3 0.3 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} 0 40 0 0 {name=p2 lab=CE}
C {ipin.sym} 0 80 0 0 {name=p3 lab=WE}
C {ipin.sym} 0 120 0 0 {name=p4 lab=CL}
C {ipin.sym} 0 160 0 0 {name=p5 lab=A5}
C {ipin.sym} 0 200 0 0 {name=p6 lab=A4}
C {ipin.sym} 0 240 0 0 {name=p7 lab=A3}
C {ipin.sym} 0 280 0 0 {name=p8 lab=A2}
C {ipin.sym} 0 320 0 0 {name=p9 lab=A1}
C {ipin.sym} 0 360 0 0 {name=p10 lab=A0}
C {ipin.sym} 0 400 0 0 {name=p11 lab=D3}
C {ipin.sym} 0 440 0 0 {name=p12 lab=D2}
C {ipin.sym} 0 480 0 0 {name=p13 lab=D1}
C {ipin.sym} 0 520 0 0 {name=p14 lab=D0}
C {ipin.sym} 0 560 0 0 {name=p15 lab=WLD}
C {ipin.sym} 0 600 0 0 {name=p16 lab=CHN}
C {opin.sym} 0 640 0 0 {name=p17 lab=RA5}
C {opin.sym} 0 680 0 0 {name=p18 lab=RA4}
C {opin.sym} 0 720 0 0 {name=p19 lab=RA3}
C {opin.sym} 0 760 0 0 {name=p20 lab=RA2}
C {opin.sym} 0 800 0 0 {name=p21 lab=RA1}
C {opin.sym} 0 840 0 0 {name=p22 lab=RA0}
C {opin.sym} 0 880 0 0 {name=p23 lab=RWE}
C {opin.sym} 0 920 0 0 {name=p24 lab=RD3}
C {opin.sym} 0 960 0 0 {name=p25 lab=RD2}
C {opin.sym} 0 1000 0 0 {name=p26 lab=RD1}
C {opin.sym} 0 1040 0 0 {name=p27 lab=RD0}
C {opin.sym} 0 1080 0 0 {name=p28 lab=CLI}
C {opin.sym} 0 1120 0 0 {name=p29 lab=WLEN}
C {opin.sym} 0 1160 0 0 {name=p30 lab=WEN}
C {opin.sym} 0 1200 0 0 {name=p31 lab=PREB}
C {opin.sym} 0 1240 0 0 {name=p32 lab=SAE}
C {opin.sym} 0 1280 0 0 {name=p35 lab=RDQB}
C {iopin.sym} 0 1320 0 0 {name=p33 lab=VDD}
C {iopin.sym} 0 1360 0 0 {name=p34 lab=VSS}
C {sky130_stdcells/clkbuf_4.sym} 350 40 0 0 {name=XCK VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 310 40 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 390 40 0 1 {name=l2 sig_type=std_logic lab=CKI}
T {clock buffer CKI: eight registers (CE, WE, six address) and their clock-pair
inverter, the replica register, the latch and the phase gates. 4x: a 2x
saved 11 fJ a read and cost 0.8 ns of access at ss, 0 C, 1.14 V} 510 10 0 0 0.25 0.25 {}
C {xschem/eggtwin_reg.sym} 1390 40 0 0 {name=XRCE}
C {lab_pin.sym} 1270 40 0 0 {name=l200 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 1270 60 0 0 {name=l201 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1270 80 0 0 {name=l202 sig_type=std_logic lab=CE}
C {lab_pin.sym} 1510 40 0 1 {name=l203 sig_type=std_logic lab=RCE}
C {lab_pin.sym} 1510 100 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1510 120 0 1 {name=l205 sig_type=std_logic lab=VSS}
T {input registers at CLK rise: nothing downstream sees the pins during an access.
CE, WE and the address: eggtwin_reg on the clock pair CKI, CKB (no clock
inverters of their own); the data: kit flip-flops on the write clock CKD} 1550 10 0 0 0.25 0.25 {}
C {xschem/eggtwin_reg.sym} 2450 40 0 0 {name=XRWE}
C {lab_pin.sym} 2330 40 0 0 {name=l206 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 2330 60 0 0 {name=l207 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 2330 80 0 0 {name=l208 sig_type=std_logic lab=WE}
C {lab_pin.sym} 2570 40 0 1 {name=l209 sig_type=std_logic lab=RWE}
C {lab_pin.sym} 2570 100 0 1 {name=l210 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2570 120 0 1 {name=l211 sig_type=std_logic lab=VSS}
T {register WE} 2610 10 0 0 0.25 0.25 {}
C {xschem/eggtwin_reg.sym} 3450 40 0 0 {name=XRA0}
C {lab_pin.sym} 3330 40 0 0 {name=l212 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 3330 60 0 0 {name=l213 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 3330 80 0 0 {name=l214 sig_type=std_logic lab=A0}
C {lab_pin.sym} 3570 40 0 1 {name=l215 sig_type=std_logic lab=RA0}
C {lab_pin.sym} 3570 100 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3570 120 0 1 {name=l217 sig_type=std_logic lab=VSS}
T {register A0} 3610 10 0 0 0.25 0.25 {}
C {xschem/eggtwin_reg.sym} 350 160 0 0 {name=XRA1}
C {lab_pin.sym} 230 160 0 0 {name=l218 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 230 180 0 0 {name=l219 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 230 200 0 0 {name=l220 sig_type=std_logic lab=A1}
C {lab_pin.sym} 470 160 0 1 {name=l221 sig_type=std_logic lab=RA1}
C {lab_pin.sym} 470 220 0 1 {name=l222 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 240 0 1 {name=l223 sig_type=std_logic lab=VSS}
T {register A1} 510 130 0 0 0.25 0.25 {}
C {xschem/eggtwin_reg.sym} 1390 160 0 0 {name=XRA2}
C {lab_pin.sym} 1270 160 0 0 {name=l224 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 1270 180 0 0 {name=l225 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1270 200 0 0 {name=l226 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1510 160 0 1 {name=l227 sig_type=std_logic lab=RA2}
C {lab_pin.sym} 1510 220 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1510 240 0 1 {name=l229 sig_type=std_logic lab=VSS}
T {register A2} 1550 130 0 0 0.25 0.25 {}
C {xschem/eggtwin_reg.sym} 2450 160 0 0 {name=XRA3}
C {lab_pin.sym} 2330 160 0 0 {name=l230 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 2330 180 0 0 {name=l231 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 2330 200 0 0 {name=l232 sig_type=std_logic lab=A3}
C {lab_pin.sym} 2570 160 0 1 {name=l233 sig_type=std_logic lab=RA3}
C {lab_pin.sym} 2570 220 0 1 {name=l234 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2570 240 0 1 {name=l235 sig_type=std_logic lab=VSS}
T {register A3} 2610 130 0 0 0.25 0.25 {}
C {xschem/eggtwin_reg.sym} 3450 160 0 0 {name=XRA4}
C {lab_pin.sym} 3330 160 0 0 {name=l236 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 3330 180 0 0 {name=l237 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 3330 200 0 0 {name=l238 sig_type=std_logic lab=A4}
C {lab_pin.sym} 3570 160 0 1 {name=l239 sig_type=std_logic lab=RA4}
C {lab_pin.sym} 3570 220 0 1 {name=l240 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3570 240 0 1 {name=l241 sig_type=std_logic lab=VSS}
T {register A4} 3610 130 0 0 0.25 0.25 {}
C {xschem/eggtwin_reg.sym} 350 260 0 0 {name=XRA5}
C {lab_pin.sym} 230 260 0 0 {name=l242 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 230 280 0 0 {name=l243 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 230 300 0 0 {name=l244 sig_type=std_logic lab=A5}
C {lab_pin.sym} 470 260 0 1 {name=l245 sig_type=std_logic lab=RA5}
C {lab_pin.sym} 470 320 0 1 {name=l246 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 340 0 1 {name=l247 sig_type=std_logic lab=VSS}
T {register A5} 510 230 0 0 0.25 0.25 {}
C {sky130_stdcells/dfxtp_1.sym} 1390 260 0 0 {name=XRD0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1300 250 0 0 {name=l27 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 1300 270 0 0 {name=l28 sig_type=std_logic lab=D0}
C {lab_pin.sym} 1480 250 0 1 {name=l29 sig_type=std_logic lab=RD0}
T {register D0, on the write clock CKD} 1550 230 0 0 0.25 0.25 {}
C {sky130_stdcells/dfxtp_1.sym} 2450 260 0 0 {name=XRD1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2360 250 0 0 {name=l30 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 2360 270 0 0 {name=l31 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2540 250 0 1 {name=l32 sig_type=std_logic lab=RD1}
T {register D1} 2610 230 0 0 0.25 0.25 {}
C {sky130_stdcells/dfxtp_1.sym} 3450 260 0 0 {name=XRD2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3360 250 0 0 {name=l33 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 3360 270 0 0 {name=l34 sig_type=std_logic lab=D2}
C {lab_pin.sym} 3540 250 0 1 {name=l35 sig_type=std_logic lab=RD2}
T {register D2} 3610 230 0 0 0.25 0.25 {}
C {sky130_stdcells/dfxtp_1.sym} 350 360 0 0 {name=XRD3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 350 0 0 {name=l36 sig_type=std_logic lab=CKD}
C {lab_pin.sym} 260 370 0 0 {name=l37 sig_type=std_logic lab=D3}
C {lab_pin.sym} 440 350 0 1 {name=l38 sig_type=std_logic lab=RD3}
T {register D3} 510 330 0 0 0.25 0.25 {}
C {sky130_stdcells/dfrtp_1.sym} 1390 360 0 0 {name=XTF VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1300 340 0 0 {name=l39 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 1300 360 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 380 0 0 {name=l100 sig_type=std_logic lab=TRB}
C {lab_pin.sym} 1480 340 0 1 {name=l41 sig_type=std_logic lab=TQ}
T {decode-ready replica. A kit register (it needs a reset) takes a 1 at every CLK rise, so its output TQ makes the slower
(rising) clock-to-Q edge in every cycle, and is cleared while CLK is low.
A toggle register made the rising edge in one cycle and the falling edge
in the next (0.8 ns apart at ss, 0 C, 1.14 V): which cycles got the early
WLEN depended on the state the toggle took at power-up. The XOR stands for
the predecoder's address inverter; a NOR2 and a NAND3 follow, the
decoder's own gate kinds, so that DRDY rises after RWLB has settled; WLEN
then adds two gates and the word select one more before any segment rises.
replica register: D high, reset while CLK is low} 1550 330 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_2.sym} 2450 360 0 0 {name=XTI VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2410 360 0 0 {name=l42 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 2490 360 0 1 {name=l43 sig_type=std_logic lab=CKB}
T {CKB: the CLK low phase (the replica's reset) and the eight registers'
clock complement, 32 minimum gates (four a register): 2x} 2610 330 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 3450 360 0 0 {name=XTR VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3390 340 0 0 {name=l44 sig_type=std_logic lab=TQ}
C {lab_pin.sym} 3390 380 0 0 {name=l45 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 3510 360 0 1 {name=l46 sig_type=std_logic lab=TRB}
T {reset pulse: TQ high with CLK low clears the register, and its own
fall ends the pulse, long before the next CLK rise (no recovery hazard)} 3610 330 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_4.sym} 350 1700 0 0 {name=XTL1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 310 1700 0 0 {name=l101 sig_type=std_logic lab=TQ}
C {lab_pin.sym} 390 1700 0 1 {name=l102 sig_type=std_logic lab=TL1}
C {sky130_stdcells/inv_2.sym} 1390 1700 0 0 {name=XTL2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1350 1700 0 0 {name=l103 sig_type=std_logic lab=TQ}
C {lab_pin.sym} 1430 1700 0 1 {name=l104 sig_type=std_logic lab=TL2}
T {the address register's load on the replica register: a 4x and a 2x
inverter (about 10 um of gate, with the XOR input 11 um), as A5's register
drives the predecoder's inverter and two NOR2s (10.7 um). Without it, and
with a buf_1 in the XOR's place, the replica's clock-to-Q led RA5's by
0.95 ns at ss, 0 C, 1.14 V and WLEN reached a segment with its RWLB.
The address registers (eggtwin_reg) are faster than the kit's: at ss,
0 C, 1.14 V (the access bench's reads) RA5 rises 4.5 ns after CLK and TQ
5.7 ns, so DRDY keeps more than its margin. Without this load a read drew
29 fJ less at tt, 1.2 V; the timing margin without it was not checked} 510 1650 0 0 0.25 0.25 {}
C {sky130_stdcells/xor2_1.sym} 350 610 0 0 {name=XTX VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 290 590 0 0 {name=l47 sig_type=std_logic lab=TQ}
C {lab_pin.sym} 290 630 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 410 610 0 1 {name=l49 sig_type=std_logic lab=DR0}
T {XOR with one input low: a slow buffer (1.5 ns at ss, 0 C, 1.14 V) that
stands for the predecoder's address inverter and leaves the word-group
decode time to settle: A1 and A0 changing together give a CSEL a hazard
(0.52 V at sf, 0 C in rw_coupled at trtol=1), over before WLEN rises. A
buf_1 here (0.5 ns) brought WLEN 1 ns earlier; its margin to that hazard
was not measured on an accurate run} 510 510 0 0 0.25 0.25 {}
C {sky130_stdcells/nor2_1.sym} 1390 610 0 0 {name=XDR1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1330 590 0 0 {name=l50 sig_type=std_logic lab=DR0}
C {lab_pin.sym} 1330 630 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1450 610 0 1 {name=l52 sig_type=std_logic lab=DR1}
T {replica of the predecoder NOR2} 1550 510 0 0 0.25 0.25 {}
C {sky130_stdcells/nand3_1.sym} 2450 610 0 0 {name=XDR2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2390 570 0 0 {name=l53 sig_type=std_logic lab=DR1}
C {lab_pin.sym} 2390 610 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2390 650 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2510 610 0 1 {name=l56 sig_type=std_logic lab=DRDY}
T {replica of the row NAND3: DRDY} 2610 510 0 0 0.25 0.25 {}
C {sky130_stdcells/nand4_1.sym} 3450 610 0 0 {name=XWE1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3390 550 0 0 {name=l57 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 3390 590 0 0 {name=l58 sig_type=std_logic lab=DRDY}
C {lab_pin.sym} 3390 630 0 0 {name=l59 sig_type=std_logic lab=RCE}
C {lab_pin.sym} 3390 670 0 0 {name=l60 sig_type=std_logic lab=RDB}
C {lab_pin.sym} 3510 610 0 1 {name=l61 sig_type=std_logic lab=WLENB}
T {WLEN: clock high, decode ready, enabled, and no read done yet (RDB high)} 3610 510 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_4.sym} 350 810 0 0 {name=XWE2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 310 810 0 0 {name=l62 sig_type=std_logic lab=WLENB}
C {lab_pin.sym} 390 810 0 1 {name=l63 sig_type=std_logic lab=WLEN}
T {WLEN driver: five NAND2 inputs of 3 um of gate each and 40 um of wire} 510 765 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 1390 810 0 0 {name=XWB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1350 810 0 0 {name=l64 sig_type=std_logic lab=RWE}
C {lab_pin.sym} 1430 810 0 1 {name=l65 sig_type=std_logic lab=RWEB}
T {read qualifier: enabled and not a write, static through the cycle} 1550 765 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_2.sym} 2450 810 0 0 {name=XRQ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2390 790 0 0 {name=l66 sig_type=std_logic lab=RCE}
C {lab_pin.sym} 2390 830 0 0 {name=l67 sig_type=std_logic lab=RWEB}
C {lab_pin.sym} 2510 810 0 1 {name=l68 sig_type=std_logic lab=RDQB}
T {RDQB = !(CE and !WE), low in a read: the replica row's select (its two
segment drivers' RWLB input), so the replica bitline discharges in reads
alone and SAE fires in no write. 2x: two segment-driver inputs (4.8 um of
gate); it settles about 4 ns before WLEN rises at ss, 0 C, 1.14 V} 2610 765 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 330 1000 0 0 {name=MSP1 L=0.18 W=32 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 310 1000 0 0 {name=l72 sig_type=std_logic lab=CHN}
C {lab_pin.sym} 350 970 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 350 1000 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 350 1030 0 1 {name=l90 sig_type=std_logic lab=SAE}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 730 1000 0 0 {name=MSP2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 710 1000 0 0 {name=l91 sig_type=std_logic lab=RDB}
C {lab_pin.sym} 750 970 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 750 1000 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 750 1030 0 1 {name=l94 sig_type=std_logic lab=SAE}
C {sky130_fd_pr/nfet_01v8.sym} 330 1120 0 0 {name=MSN1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 310 1120 0 0 {name=l95 sig_type=std_logic lab=CHN}
C {lab_pin.sym} 350 1090 0 1 {name=l96 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 350 1120 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 350 1150 0 1 {name=l98 sig_type=std_logic lab=SEN}
C {sky130_fd_pr/nfet_01v8.sym} 730 1120 0 0 {name=MSN2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 710 1120 0 0 {name=l99 sig_type=std_logic lab=RDB}
C {lab_pin.sym} 750 1090 0 1 {name=l100 sig_type=std_logic lab=SEN}
C {lab_pin.sym} 750 1120 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 750 1150 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {read-done latch, NAND set-reset: SAE (RDONE) rises when the chain output CHN
falls (the replica bitline crossed, in a read only); RDB (cleared by CLK
low) holds it until CLK falls. It cuts WLEN and holds SAE, which breaks the
loop WLEN, chain, SAE. The set NAND is drawn from devices: MSP1 raises SAE
(four sense amplifiers' tails and resets, 15 um of gate, and 42 um of wire)
and is the last gate between the replica and the amplifiers, so it is wide
and standard-threshold: 32/0.18 um gives 0.26 ns CHN to SAE at ss, 0 C,
1.14 V, where the kit's high-threshold 8x NAND gave 0.8 ns, a delay that the
cell does not track; 0.18 um long, as the segment drivers' PMOS, since it
is off in standby with the full rail across it (0.6 nA at ff, 70 C, 1.26 V);
four fingers, so that SAE carries two of the five diffusions (one finger's
drain cost 8 fJ more a read at tt, 1.2 V, kit cells extracted).
MSP2 (RDB) only holds SAE up: high-threshold, 1 um. MSN1, MSN2 reset SAE
after CLK falls: 2 um} 510 890 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 1390 990 0 0 {name=XRL2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1330 970 0 0 {name=l75 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1330 1010 0 0 {name=l76 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 1450 990 0 1 {name=l77 sig_type=std_logic lab=RDB}
T {read-done latch, second NAND: RDB low while done and CLK high} 1550 890 0 0 0.25 0.25 {}
C {sky130_stdcells/or2_1.sym} 2450 990 0 0 {name=XWN1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2390 970 0 0 {name=l78 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 2390 1010 0 0 {name=l79 sig_type=std_logic lab=WLD}
C {lab_pin.sym} 2510 990 0 1 {name=l80 sig_type=std_logic lab=WOR}
T {WEN: in a write, from WLEN rise until the dummy segment's far end is low} 2610 890 0 0 0.25 0.25 {}
C {sky130_stdcells/and3_1.sym} 3450 990 0 0 {name=XWN2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3390 950 0 0 {name=l81 sig_type=std_logic lab=RCE}
C {lab_pin.sym} 3390 990 0 0 {name=l82 sig_type=std_logic lab=RWE}
C {lab_pin.sym} 3390 1030 0 0 {name=l83 sig_type=std_logic lab=WOR}
C {lab_pin.sym} 3510 990 0 1 {name=l84 sig_type=std_logic lab=WENI}
T {WEN only in an enabled write} 3610 890 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_4.sym} 350 1250 0 0 {name=XWN3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 310 1250 0 0 {name=l85 sig_type=std_logic lab=WENI}
C {lab_pin.sym} 390 1250 0 1 {name=l86 sig_type=std_logic lab=WEN}
T {WEN driver: four write drivers (8 um of gate) and 42 um of wire} 510 1150 0 0 0.25 0.25 {}
C {sky130_stdcells/a21o_1.sym} 1390 1250 0 0 {name=XPB1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1310 1210 0 0 {name=l87 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 1310 1250 0 0 {name=l88 sig_type=std_logic lab=RCE}
C {lab_pin.sym} 1310 1290 0 0 {name=l89 sig_type=std_logic lab=WLD}
C {lab_pin.sym} 1470 1250 0 1 {name=l90 sig_type=std_logic lab=PA}
T {precharge off while CLK is high in an enabled cycle, or while the dummy segment
is high} 1550 1150 0 0 0.25 0.25 {}
C {sky130_stdcells/or2_1.sym} 2450 1250 0 0 {name=XPB2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2390 1230 0 0 {name=l91 sig_type=std_logic lab=PA}
C {lab_pin.sym} 2390 1270 0 0 {name=l92 sig_type=std_logic lab=WEN}
C {lab_pin.sym} 2510 1250 0 1 {name=l93 sig_type=std_logic lab=PBI}
T {or while WEN is high} 2610 1150 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_8.sym} 3450 1250 0 0 {name=XPB3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3410 1250 0 0 {name=l94 sig_type=std_logic lab=PBI}
C {lab_pin.sym} 3490 1250 0 1 {name=l95 sig_type=std_logic lab=PREB}
T {PREB driver: 16 precharges and 4 data-line precharges (42 um of PMOS gate)} 3610 1150 0 0 0.25 0.25 {}
C {sky130_stdcells/and2_1.sym} 350 1550 0 0 {name=XGW VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 290 1530 0 0 {name=l105 sig_type=std_logic lab=CE}
C {lab_pin.sym} 290 1570 0 0 {name=l106 sig_type=std_logic lab=WE}
C {lab_pin.sym} 410 1550 0 1 {name=l107 sig_type=std_logic lab=WCE}
T {write cycle ahead: CE and WE at the pins, which settle before CLK rises
(the registers' setup)} 510 1500 0 0 0.25 0.25 {}
C {sky130_stdcells/dlclkp_1.sym} 1390 1550 0 0 {name=XGD VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1300 1540 0 0 {name=l108 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1300 1560 0 0 {name=l109 sig_type=std_logic lab=WCE}
C {lab_pin.sym} 1480 1540 0 1 {name=l110 sig_type=std_logic lab=CKD}
T {write clock CKD: the kit's clock gate (a latch open while CLK is low, and
an AND) passes CLK rise only in a write cycle, so the four data registers
hold in reads and idle cycles: their clocking and their outputs' swing
(RD drives the write drivers) were 0.15 pJ of each read with the kit
cells extracted (tt, 1.2 V, every D bit toggling). Fed from CLK itself,
not from CKI, whose buffer would add to the gate's delay: CKD rises 1.15 ns
after CLK at ss, 0 C, 1.14 V, CKI 1.00 ns (the control block alone in
ngspice), so the data registers' hold against inputs launched at CLK rise
is 0.15 ns shorter than the others'; a kit flip-flop's output moves about
4 ns after its clock there (dfxtp_1 into 15 fF, ngspice)} 1550 1480 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_4.sym} 350 1430 0 0 {name=XCL VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 310 1430 0 0 {name=l96 sig_type=std_logic lab=CL}
C {lab_pin.sym} 390 1430 0 1 {name=l97 sig_type=std_logic lab=CLI}
T {CL buffer: 256 link gates, a static load} 510 1405 0 0 0.25 0.25 {}
