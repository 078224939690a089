* model block benches of Eggtwin at one corner, side by side in one deck as
* independent circuits (each with its own supply and drivers), so that the
* kit's models load once: "path" (the periphery's read path), "cell" (the
* drawn column's data-line discharge and its coupled write) and "sense" (the
* four sense amplifiers with their outputs). scripts/model_params.py reads
* the waves written below. The path and cell sections run at three rails,
* the corner's vdd, 0.85 vdd and 0.7 vdd, stepped while the block is idle,
* so that the model's law over the rail rests on the blocks themselves.
*
* Section path: the periphery's read path, one read at each rail.
* Stages of the access time (design review DR9), each timed between the
* blocks that own it: CLK -> WLEN (eggtwin_ctrl: clock buffer, registers,
* decode-ready replica, WLEN gate), WLEN -> WLD (eggtwin_wlsel and the dummy
* segment: DSELB, one eggtwin_wldrv with four cells' gates at its far end),
* WLD -> SAE (the replica row, which rises with the dummy segment, the
* replica bitline eggtwin_replica, eggtwin_delay and the ctrl's set NAND and
* read-done latch, SAE loaded by the four sense amplifiers), and the
* addressed segment WL14_0
* (eggtwin_predec, eggtwin_wlsel, eggtwin_wldrv with its four columns' cells)
* against WLD: the cell's read window runs
* from WL14_0 to SAE. Word group 0's four columns hang on the group's
* segments as in eggtwin_core, one a slice: column 0 the drawn one
* (eggtwin_colio, extracted: its cells, precharge, mux leg, write driver and
* amplifier), columns 1 to 3 eggtwin_col with slices 1 to 3's drivers and
* amplifiers, each slice's data lines loaded as in the macro; pair 7 holds 1
* (BL-side nodes high) in all four. The least of the four slices' data-line
* splits at SAE is read here, with the addressed segment rising as it rises
* in the macro (from the word-group select through the segment driver,
* loaded by four columns' cells). The cell section's segment, from an ideal
* select edge with one column's cell on it, rises about twice as fast above
* half rail (at ss_cold, 1.14 V: 1.03 V 0.4 ns after half rail, where the
* macro's WL14_0 is at 0.81 V), so its cell conducts about 0.3 ns earlier
* against that half rail than the macro's does: a window timed from it gave
* 2.3 times the macro's split at SAE (339.6 against 146.5 mV).
* Coupling mode, address 56 (pair 7, word group 0), a
* read after an idle cycle at vdd (CLK rises at 40 ns, falls at 70 ns), then
* at 0.85 vdd (120 to 210 ns) and 0.7 vdd (from 260 ns to the end, 500 ns):
* the lower rails' reads get the longer high phases that they need (CLK to
* WLEN about 40 ns at ss_cold, 0.97 V). The rail steps at 95 and 235 ns,
* with CLK low, 25 ns after CLK falls: the control's precharge gates
* (the kit's, high-threshold PMOS in series) take PREB down about 7 ns after
* CLK falls at ss_cold, 1.14 V, and a read's SAE is reset only once PREB has
* recharged the replica line; with the steps 5 ns after CLK fell, SAE stayed
* high at 0.97 V and the next read did not take place (kit cells extracted).
* Each block is loaded by its next stage as in eggtwin_core
* (netlist/eggtwin_core.spice), with its estimated wire loads.
* CLK and CE follow the rail (0.2 ns edges) through 50 ohm and 1 kohm; CL
* and A5 to A3 are tied to the rail, the other inputs to ground, through
* 1 kohm. Only pair 7 of the four columns is given its data.
* Prints the times (s) of the crossings through half the rail in each read.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/eggtwin_col.spice
.include $ROOT/netlist/eggtwin_replica.spice
VS VDD 0 PWL(0 0 4n {vdd} 95n {vdd} 97n {0.85*vdd} 235n {0.85*vdd} 237n {0.7*vdd})
VCLKV CLKV 0 PWL(0 0 10n 0 10.2n 1 25n 1 25.2n 0 40n 0 40.2n 1 70n 1 70.2n 0 120n 0 120.2n 1 210n 1 210.2n 0 260n 0 260.2n 1)
BCLK SCLK 0 V=v(clkv)*v(vdd)
RCLK SCLK CLK 50
* CE high after the idle cycle's edge: the edges at 40, 120 and 260 ns read 56
VCEV CEV 0 PWL(0 0 25n 0 25.2n 1)
BCE SCE 0 V=v(cev)*v(vdd)
RCE SCE CE 1k
RWE 0 WE 1k
RCL VDD CL 1k
RA5 VDD A5 1k
RA4 VDD A4 1k
RA3 VDD A3 1k
RA2 0 A2 1k
RA1 0 A1 1k
RA0 0 A0 1k
RD3 0 D3 1k
RD2 0 D2 1k
RD1 0 D1 1k
RD0 0 D0 1k
XCTL CLK CE WE CL A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 WLD CHN RA5 RA4 RA3 RA2 RA1 RA0 RWE RD3 RD2 RD1 RD0 CLI WLEN WEN PREB SAE RDQB VDD 0 eggtwin_ctrl
XPRE RA5 RA4 RA3 RA2 CLI RWE RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 VDD 0 eggtwin_predec
XSEL RA1 RA0 WLEN WSELB0 WSELB1 WSELB2 WSELB3 DSELB CSEL0 CSEL1 CSEL2 CSEL3 CSELB0 CSELB1 CSELB2 CSELB3 CHN VDD 0 eggtwin_wlsel
* word group 0's segments (the load of WSELB0, and every wordline of the
* four columns of group 0), and row 14's other segments (the load of RWLB14)
XWL0_0 RWLB0 WSELB0 WL0_0 VDD 0 eggtwin_wldrv
XWL1_0 RWLB1 WSELB0 WL1_0 VDD 0 eggtwin_wldrv
XWL2_0 RWLB2 WSELB0 WL2_0 VDD 0 eggtwin_wldrv
XWL3_0 RWLB3 WSELB0 WL3_0 VDD 0 eggtwin_wldrv
XWL4_0 RWLB4 WSELB0 WL4_0 VDD 0 eggtwin_wldrv
XWL5_0 RWLB5 WSELB0 WL5_0 VDD 0 eggtwin_wldrv
XWL6_0 RWLB6 WSELB0 WL6_0 VDD 0 eggtwin_wldrv
XWL7_0 RWLB7 WSELB0 WL7_0 VDD 0 eggtwin_wldrv
XWL8_0 RWLB8 WSELB0 WL8_0 VDD 0 eggtwin_wldrv
XWL9_0 RWLB9 WSELB0 WL9_0 VDD 0 eggtwin_wldrv
XWL10_0 RWLB10 WSELB0 WL10_0 VDD 0 eggtwin_wldrv
XWL11_0 RWLB11 WSELB0 WL11_0 VDD 0 eggtwin_wldrv
XWL12_0 RWLB12 WSELB0 WL12_0 VDD 0 eggtwin_wldrv
XWL13_0 RWLB13 WSELB0 WL13_0 VDD 0 eggtwin_wldrv
XWL14_0 RWLB14 WSELB0 WL14_0 VDD 0 eggtwin_wldrv
XWL15_0 RWLB15 WSELB0 WL15_0 VDD 0 eggtwin_wldrv
XWL14_1 RWLB14 WSELB1 WL14_1 VDD 0 eggtwin_wldrv
XWL14_2 RWLB14 WSELB2 WL14_2 VDD 0 eggtwin_wldrv
XWL14_3 RWLB14 WSELB3 WL14_3 VDD 0 eggtwin_wldrv
* the dummy segment and the chain, as in eggtwin_core
XDW0 0 DSELB WLD VDD 0 eggtwin_wldrv
XDW1 VDD DSELB DWL1 VDD 0 eggtwin_wldrv
XDW2 VDD DSELB DWL2 VDD 0 eggtwin_wldrv
XDW3 VDD DSELB DWL3 VDD 0 eggtwin_wldrv
XDW4 VDD DSELB DWL4 VDD 0 eggtwin_wldrv
XDW5 VDD DSELB DWL5 VDD 0 eggtwin_wldrv
XDW6 VDD DSELB DWL6 VDD 0 eggtwin_wldrv
XDW7 VDD DSELB DWL7 VDD 0 eggtwin_wldrv
XDW8 VDD DSELB DWL8 VDD 0 eggtwin_wldrv
XDW9 VDD DSELB DWL9 VDD 0 eggtwin_wldrv
XDW10 VDD DSELB DWL10 VDD 0 eggtwin_wldrv
XDW11 VDD DSELB DWL11 VDD 0 eggtwin_wldrv
XDW12 VDD DSELB DWL12 VDD 0 eggtwin_wldrv
XDW13 VDD DSELB DWL13 VDD 0 eggtwin_wldrv
XDC0 DBL0 DBLB0 WLD 0 DQ0 DQB0 DX0 VDD 0 eggtwin_bitcell
XDC1 DBL1 DBLB1 WLD 0 DQ1 DQB1 DX1 VDD 0 eggtwin_bitcell
XDC2 DBL2 DBLB2 WLD 0 DQ2 DQB2 DX2 VDD 0 eggtwin_bitcell
XDC3 DBL3 DBLB3 WLD 0 DQ3 DQB3 DX3 VDD 0 eggtwin_bitcell
* the replica row, replica bitline and chain, as in eggtwin_core
XRW0 RDQB DSELB RWL VDD 0 eggtwin_wldrv
XRW1 RDQB DSELB RWL VDD 0 eggtwin_wldrv
XRPL RWL CLI PREB RBL VDD 0 eggtwin_replica
XDLY RBL CHN VDD 0 eggtwin_delay
* word group 0's four columns on the group's sixteen segments, one a slice,
* as in eggtwin_core: column 0 the drawn one (slice 0, with the slice's
* write driver and amplifier), columns 1 to 3 eggtwin_col (estimated
* bitline loads) with slices 1 to 3's write drivers and amplifiers; each
* slice's data lines also carry the mux legs of its three columns in the
* other word groups (not selected) and the estimated 5 fF of wire; the other
* twelve columns' precharge on PREB
XPIO WL0_0 WL1_0 WL2_0 WL3_0 WL4_0 WL5_0 WL6_0 WL7_0 WL8_0 WL9_0 WL10_0 WL11_0 WL12_0 WL13_0 WL14_0 WL15_0 CLI PREB CSEL0 CSELB0 DL0 DLB0 RD0 WEN SAE Q0 VDD VDD 0 eggtwin_colio
XPC1 WL0_0 WL1_0 WL2_0 WL3_0 WL4_0 WL5_0 WL6_0 WL7_0 WL8_0 WL9_0 WL10_0 WL11_0 WL12_0 WL13_0 WL14_0 WL15_0 CLI PREB CSEL0 CSELB0 DL1 DLB1 VDD 0 eggtwin_col
XPC2 WL0_0 WL1_0 WL2_0 WL3_0 WL4_0 WL5_0 WL6_0 WL7_0 WL8_0 WL9_0 WL10_0 WL11_0 WL12_0 WL13_0 WL14_0 WL15_0 CLI PREB CSEL0 CSELB0 DL2 DLB2 VDD 0 eggtwin_col
XPC3 WL0_0 WL1_0 WL2_0 WL3_0 WL4_0 WL5_0 WL6_0 WL7_0 WL8_0 WL9_0 WL10_0 WL11_0 WL12_0 WL13_0 WL14_0 WL15_0 CLI PREB CSEL0 CSELB0 DL3 DLB3 VDD 0 eggtwin_col
XWD1 DL1 DLB1 RD1 WEN VDD 0 eggtwin_wdrv
XWD2 DL2 DLB2 RD2 WEN VDD 0 eggtwin_wdrv
XWD3 DL3 DLB3 RD3 WEN VDD 0 eggtwin_wdrv
XPM01 VDD VDD DL0 DLB0 0 VDD VDD 0 eggtwin_muxleg
XPM02 VDD VDD DL0 DLB0 0 VDD VDD 0 eggtwin_muxleg
XPM03 VDD VDD DL0 DLB0 0 VDD VDD 0 eggtwin_muxleg
XPM11 VDD VDD DL1 DLB1 0 VDD VDD 0 eggtwin_muxleg
XPM12 VDD VDD DL1 DLB1 0 VDD VDD 0 eggtwin_muxleg
XPM13 VDD VDD DL1 DLB1 0 VDD VDD 0 eggtwin_muxleg
XPM21 VDD VDD DL2 DLB2 0 VDD VDD 0 eggtwin_muxleg
XPM22 VDD VDD DL2 DLB2 0 VDD VDD 0 eggtwin_muxleg
XPM23 VDD VDD DL2 DLB2 0 VDD VDD 0 eggtwin_muxleg
XPM31 VDD VDD DL3 DLB3 0 VDD VDD 0 eggtwin_muxleg
XPM32 VDD VDD DL3 DLB3 0 VDD VDD 0 eggtwin_muxleg
XPM33 VDD VDD DL3 DLB3 0 VDD VDD 0 eggtwin_muxleg
XSA1 DL1 DLB1 SAE PREB Q1 VDD 0 eggtwin_sense
XSA2 DL2 DLB2 SAE PREB Q2 VDD 0 eggtwin_sense
XSA3 DL3 DLB3 SAE PREB Q3 VDD 0 eggtwin_sense
XP4 RB4 RBB4 PREB VDD eggtwin_precharge
XP5 RB5 RBB5 PREB VDD eggtwin_precharge
XP6 RB6 RBB6 PREB VDD eggtwin_precharge
XP7 RB7 RBB7 PREB VDD eggtwin_precharge
XP8 RB8 RBB8 PREB VDD eggtwin_precharge
XP9 RB9 RBB9 PREB VDD eggtwin_precharge
XP10 RB10 RBB10 PREB VDD eggtwin_precharge
XP11 RB11 RBB11 PREB VDD eggtwin_precharge
XP12 RB12 RBB12 PREB VDD eggtwin_precharge
XP13 RB13 RBB13 PREB VDD eggtwin_precharge
XP14 RB14 RBB14 PREB VDD eggtwin_precharge
XP15 RB15 RBB15 PREB VDD eggtwin_precharge
* estimated wire loads, as in eggtwin_core
CWWL14_0 WL14_0 0 1.3f
CWWL14_1 WL14_1 0 1.3f
CWWL14_2 WL14_2 0 1.3f
CWWL14_3 WL14_3 0 1.3f
CWWLD WLD 0 1.3f
CWRWL RWL 0 2.6f
CWRBL RBL 0 3f
CWRDQB RDQB 0 2f
CWRWLB14 RWLB14 0 5f
CWWSELB0 WSELB0 0 4.6f
CWWSELB1 WSELB1 0 4.6f
CWWSELB2 WSELB2 0 4.6f
CWWSELB3 WSELB3 0 4.6f
CWDSELB DSELB 0 4.6f
CWCSEL0 CSEL0 0 5f
CWCSELB0 CSELB0 0 5f
CWDL0 DL0 0 5f
CWDLB0 DLB0 0 5f
* slices 1 to 3 (schematic amplifier and driver) also carry the drawn
* slice's own data-line wiring, 15.16 fF a line, as in eggtwin_core
CWDL1 DL1 0 20.16f
CWDLB1 DLB1 0 20.16f
CWDL2 DL2 0 20.16f
CWDLB2 DLB2 0 20.16f
CWDL3 DL3 0 20.16f
CWDLB3 DLB3 0 20.16f
CWPREB PREB 0 10f
CWSAE SAE 0 5f
CWWEN WEN 0 5f
CWCLI CLI 0 20f
* pair 7 of the four columns holds 1, as in the cell section
.ic v(xpio.q14)={vdd} v(xpio.qb14)=0 v(xpio.q15)=0 v(xpio.qb15)={vdd}
.ic v(xpc1.q14)={vdd} v(xpc1.qb14)=0 v(xpc1.q15)=0 v(xpc1.qb15)={vdd}
.ic v(xpc2.q14)={vdd} v(xpc2.qb14)=0 v(xpc2.q15)=0 v(xpc2.qb15)={vdd}
.ic v(xpc3.q14)={vdd} v(xpc3.qb14)=0 v(xpc3.q15)=0 v(xpc3.qb15)={vdd}

* Section cell: the drawn column (extracted) in coupling mode, pair 7 holding
* 1 (BL-side nodes high), read through its mux leg onto data lines loaded as
* in the macro: slice 0's write driver and amplifier (in the column), three
* more mux legs (columns 4, 8 and 12, not selected) and the estimated 5 fF of
* wire; then written 0 and 1 again through the slice's write driver and the
* mux leg, both wordlines of the pair raised (a coupled write). The same at
* three rails, vdd, 0.85 vdd and 0.7 vdd, in blocks of 100 ns (the supply
* steps at 92 and 192 ns, the data lines precharged). In a block starting at
* S: the read releases PREB at S+5 ns, segment 14 rises from its own
* eggtwin_wldrv at S+6 ns and falls at S+30 ns; the write of 0 holds PREB
* high and WEN high from S+35 ns with D low, raises segments 14 and 15 at
* S+37 ns for 20 ns; the write of 1 the same from S+62 ns with D high (D
* rises at S+60 ns) and the segments up from S+64 ns. The data-line split
* against time after the segment's rise at the three rails gives the rate at
* which the cell discharges the data line (where the split passes 50 and
* 150 mV); when the cell starts to conduct is read in the path section,
* whose segment rises as the macro's (this one, from an ideal select edge
* with one cell on it, rises about twice as fast above half rail); the
* pair's BL-side node Q14 against the segments' rise gives the write time.
VSC VC 0 PWL(0 0 2n {vdd} 92n {vdd} 94n {0.85*vdd} 192n {0.85*vdd} 194n {0.7*vdd})
VPV CPV 0 PWL(0 0 5n 0 5.2n 1 32n 1 32.2n 0 35n 0 35.2n 1 59n 1 59.2n 0 62n 0 62.2n 1 86n 1 86.2n 0 105n 0 105.2n 1 132n 1 132.2n 0 135n 0 135.2n 1 159n 1 159.2n 0 162n 0 162.2n 1 186n 1 186.2n 0 205n 0 205.2n 1 232n 1 232.2n 0 235n 0 235.2n 1 259n 1 259.2n 0 262n 0 262.2n 1 286n 1 286.2n 0)
BPC CPREB 0 V=v(cpv)*v(vc)
VWV CWV 0 PWL(0 1 6n 1 6.2n 0 30n 0 30.2n 1 37n 1 37.2n 0 57n 0 57.2n 1 64n 1 64.2n 0 84n 0 84.2n 1 106n 1 106.2n 0 130n 0 130.2n 1 137n 1 137.2n 0 157n 0 157.2n 1 164n 1 164.2n 0 184n 0 184.2n 1 206n 1 206.2n 0 230n 0 230.2n 1 237n 1 237.2n 0 257n 0 257.2n 1 264n 1 264.2n 0 284n 0 284.2n 1)
BWC CWSELB 0 V=v(cwv)*v(vc)
VWV15 CWV15 0 PWL(0 1 37n 1 37.2n 0 57n 0 57.2n 1 64n 1 64.2n 0 84n 0 84.2n 1 137n 1 137.2n 0 157n 0 157.2n 1 164n 1 164.2n 0 184n 0 184.2n 1 237n 1 237.2n 0 257n 0 257.2n 1 264n 1 264.2n 0 284n 0 284.2n 1)
BWC15 CWSELB15 0 V=v(cwv15)*v(vc)
VENV CENV 0 PWL(0 0 35n 0 35.2n 1 58n 1 58.2n 0 62n 0 62.2n 1 85n 1 85.2n 0 135n 0 135.2n 1 158n 1 158.2n 0 162n 0 162.2n 1 185n 1 185.2n 0 235n 0 235.2n 1 258n 1 258.2n 0 262n 0 262.2n 1 285n 1 285.2n 0)
BEN CSWEN 0 V=v(cenv)*v(vc)
RCWEN CSWEN CWEN 1k
VDV CDV 0 PWL(0 0 60n 0 60.2n 1 88n 1 88.2n 0 160n 0 160.2n 1 188n 1 188.2n 0 260n 0 260.2n 1 288n 1 288.2n 0)
BD CSD 0 V=v(cdv)*v(vc)
RCD CSD CD 1k
XCWL 0 CWSELB CWL14 VC 0 eggtwin_wldrv
XCWL15 0 CWSELB15 CWL15 VC 0 eggtwin_wldrv
XCIO 0 0 0 0 0 0 0 0 0 0 0 0 0 0 CWL14 CWL15 VC CPREB VC 0 CDL CDLB CD CWEN 0 CQ VC VC 0 eggtwin_colio
XCM1 VC VC CDL CDLB 0 VC VC 0 eggtwin_muxleg
XCM2 VC VC CDL CDLB 0 VC VC 0 eggtwin_muxleg
XCM3 VC VC CDL CDLB 0 VC VC 0 eggtwin_muxleg
CCWDL CDL 0 5f
CCWDLB CDLB 0 5f
CCWL CWL14 0 1.3f
CCWL15 CWL15 0 1.3f
.ic v(xcio.q14)={vdd} v(xcio.qb14)=0 v(xcio.q15)=0 v(xcio.qb15)={vdd}

* Section sense: SAE from a kit inverter (sky130_fd_sc_hd__inv_4, 0.2 ns input
* edge) into the four amplifiers: the drawn one (in the drawn column, its
* cells unselected) and three schematic ones, each output loaded by a kit
* flip-flop's D and 10 fF as in the macro bench. Each amplifier's data lines
* are driven from sources through 1 kohm onto the data lines' wire (the
* drawn column's own; 40 fF for the others, about a data line with its mux
* legs). Reads every 25 ns: PREB high at +0, the split applied at +0.5 ns
* (the data line of the side that the word reads drops by the split), SAE
* at +3 ns, held high for 7 ns (the outputs are at their rails within 3 ns
* of it at every corner, then held by the amplifiers' keepers, as after the
* read-done latch lets SAE fall in the macro) and low for 18 ns before the
* next read; PREB low and the split removed at +21 ns. SAE's low time lets
* the latch reset as in the macro, where SAE is low about 30 ns between
* reads of 60 ns cycles: the latch's internal nodes recharge through its
* 0.42 um reset devices, about 9 ns at sf_cold in the drawn amplifier.
* With SAE held high to +20 ns (8 ns low) the drawn amplifier's ON2 came
* back only to 0.98 V at sf_cold, 1.14 V, by the next SAE, and its reads of
* 1 failed up to 150 mV of split (sa_need_mv 250 at sf_cold in CI on commit
* 6a9bd7a), where the macro's drawn slice reads 1 on 163 mV.
* Read 1 primes the outputs at 0 (split 500 mV); then the splits 20, 40, 60,
* 80, 100, 150, 250 and 500 mV, each read as 1 and then as 0.
VSN VN 0 PWL(0 0 2n {vdd})
VNPB SNPB 0 PWL(0 0 25n 0 25.2n {vdd} 46n {vdd} 46.2n 0 50n 0 50.2n {vdd} 71n {vdd} 71.2n 0 75n 0 75.2n {vdd} 96n {vdd} 96.2n 0 100n 0 100.2n {vdd} 121n {vdd} 121.2n 0 125n 0 125.2n {vdd} 146n {vdd} 146.2n 0 150n 0 150.2n {vdd} 171n {vdd} 171.2n 0 175n 0 175.2n {vdd} 196n {vdd} 196.2n 0 200n 0 200.2n {vdd} 221n {vdd} 221.2n 0 225n 0 225.2n {vdd} 246n {vdd} 246.2n 0 250n 0 250.2n {vdd} 271n {vdd} 271.2n 0 275n 0 275.2n {vdd} 296n {vdd} 296.2n 0 300n 0 300.2n {vdd} 321n {vdd} 321.2n 0 325n 0 325.2n {vdd} 346n {vdd} 346.2n 0 350n 0 350.2n {vdd} 371n {vdd} 371.2n 0 375n 0 375.2n {vdd} 396n {vdd} 396.2n 0 400n 0 400.2n {vdd} 421n {vdd} 421.2n 0 425n 0 425.2n {vdd} 446n {vdd} 446.2n 0)
RNPB SNPB NPREB 50
* SAE input: low at the inverter's input raises SAE
VNS SNS 0 PWL(0 0 2n {vdd} 28n {vdd} 28.2n 0 35n 0 35.2n {vdd} 53n {vdd} 53.2n 0 60n 0 60.2n {vdd} 78n {vdd} 78.2n 0 85n 0 85.2n {vdd} 103n {vdd} 103.2n 0 110n 0 110.2n {vdd} 128n {vdd} 128.2n 0 135n 0 135.2n {vdd} 153n {vdd} 153.2n 0 160n 0 160.2n {vdd} 178n {vdd} 178.2n 0 185n 0 185.2n {vdd} 203n {vdd} 203.2n 0 210n 0 210.2n {vdd} 228n {vdd} 228.2n 0 235n 0 235.2n {vdd} 253n {vdd} 253.2n 0 260n 0 260.2n {vdd} 278n {vdd} 278.2n 0 285n 0 285.2n {vdd} 303n {vdd} 303.2n 0 310n 0 310.2n {vdd} 328n {vdd} 328.2n 0 335n 0 335.2n {vdd} 353n {vdd} 353.2n 0 360n 0 360.2n {vdd} 378n {vdd} 378.2n 0 385n 0 385.2n {vdd} 403n {vdd} 403.2n 0 410n 0 410.2n {vdd} 428n {vdd} 428.2n 0 435n 0 435.2n {vdd})
XNSI SNS 0 0 VN VN NSAE sky130_fd_sc_hd__inv_4
CNSAE NSAE 0 5f
VNDL SNDL 0 PWL(0 {vdd} 25.5n {vdd} 25.7n {vdd-0.5} 46n {vdd-0.5} 46.2n {vdd} 50.5n {vdd} 50.7n {vdd-0.0} 71n {vdd-0.0} 71.2n {vdd} 75.5n {vdd} 75.7n {vdd-0.02} 96n {vdd-0.02} 96.2n {vdd} 100.5n {vdd} 100.7n {vdd-0.0} 121n {vdd-0.0} 121.2n {vdd} 125.5n {vdd} 125.7n {vdd-0.04} 146n {vdd-0.04} 146.2n {vdd} 150.5n {vdd} 150.7n {vdd-0.0} 171n {vdd-0.0} 171.2n {vdd} 175.5n {vdd} 175.7n {vdd-0.06} 196n {vdd-0.06} 196.2n {vdd} 200.5n {vdd} 200.7n {vdd-0.0} 221n {vdd-0.0} 221.2n {vdd} 225.5n {vdd} 225.7n {vdd-0.08} 246n {vdd-0.08} 246.2n {vdd} 250.5n {vdd} 250.7n {vdd-0.0} 271n {vdd-0.0} 271.2n {vdd} 275.5n {vdd} 275.7n {vdd-0.1} 296n {vdd-0.1} 296.2n {vdd} 300.5n {vdd} 300.7n {vdd-0.0} 321n {vdd-0.0} 321.2n {vdd} 325.5n {vdd} 325.7n {vdd-0.15} 346n {vdd-0.15} 346.2n {vdd} 350.5n {vdd} 350.7n {vdd-0.0} 371n {vdd-0.0} 371.2n {vdd} 375.5n {vdd} 375.7n {vdd-0.25} 396n {vdd-0.25} 396.2n {vdd} 400.5n {vdd} 400.7n {vdd-0.0} 421n {vdd-0.0} 421.2n {vdd} 425.5n {vdd} 425.7n {vdd-0.5} 446n {vdd-0.5} 446.2n {vdd})
VNDLB SNDLB 0 PWL(0 {vdd} 25.5n {vdd} 25.7n {vdd-0.0} 46n {vdd-0.0} 46.2n {vdd} 50.5n {vdd} 50.7n {vdd-0.02} 71n {vdd-0.02} 71.2n {vdd} 75.5n {vdd} 75.7n {vdd-0.0} 96n {vdd-0.0} 96.2n {vdd} 100.5n {vdd} 100.7n {vdd-0.04} 121n {vdd-0.04} 121.2n {vdd} 125.5n {vdd} 125.7n {vdd-0.0} 146n {vdd-0.0} 146.2n {vdd} 150.5n {vdd} 150.7n {vdd-0.06} 171n {vdd-0.06} 171.2n {vdd} 175.5n {vdd} 175.7n {vdd-0.0} 196n {vdd-0.0} 196.2n {vdd} 200.5n {vdd} 200.7n {vdd-0.08} 221n {vdd-0.08} 221.2n {vdd} 225.5n {vdd} 225.7n {vdd-0.0} 246n {vdd-0.0} 246.2n {vdd} 250.5n {vdd} 250.7n {vdd-0.1} 271n {vdd-0.1} 271.2n {vdd} 275.5n {vdd} 275.7n {vdd-0.0} 296n {vdd-0.0} 296.2n {vdd} 300.5n {vdd} 300.7n {vdd-0.15} 321n {vdd-0.15} 321.2n {vdd} 325.5n {vdd} 325.7n {vdd-0.0} 346n {vdd-0.0} 346.2n {vdd} 350.5n {vdd} 350.7n {vdd-0.25} 371n {vdd-0.25} 371.2n {vdd} 375.5n {vdd} 375.7n {vdd-0.0} 396n {vdd-0.0} 396.2n {vdd} 400.5n {vdd} 400.7n {vdd-0.5} 421n {vdd-0.5} 421.2n {vdd} 425.5n {vdd} 425.7n {vdd-0.0} 446n {vdd-0.0} 446.2n {vdd})
RNDL0 SNDL NDL0 1k
RNDLB0 SNDLB NDLB0 1k
RNDL1 SNDL NDL1 1k
RNDLB1 SNDLB NDLB1 1k
RNDL2 SNDL NDL2 1k
RNDLB2 SNDLB NDLB2 1k
RNDL3 SNDL NDL3 1k
RNDLB3 SNDLB NDLB3 1k
XNIO 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VN NPREB 0 VN NDL0 NDLB0 0 0 NSAE NQ0 VN VN 0 eggtwin_colio
XNSA1 NDL1 NDLB1 NSAE NPREB NQ1 VN 0 eggtwin_sense
CNDL1 NDL1 0 40f
CNDLB1 NDLB1 0 40f
XNSA2 NDL2 NDLB2 NSAE NPREB NQ2 VN 0 eggtwin_sense
CNDL2 NDL2 0 40f
CNDLB2 NDLB2 0 40f
XNSA3 NDL3 NDLB3 NSAE NPREB NQ3 VN 0 eggtwin_sense
CNDL3 NDL3 0 40f
CNDLB3 NDLB3 0 40f
XNQ0 0 NQ0 0 0 VN VN NQL0 sky130_fd_sc_hd__dfxtp_1
CNQ0 NQ0 0 10f
XNQ1 0 NQ1 0 0 VN VN NQL1 sky130_fd_sc_hd__dfxtp_1
CNQ1 NQ1 0 10f
XNQ2 0 NQ2 0 0 VN VN NQL2 sky130_fd_sc_hd__dfxtp_1
CNQ2 NQ2 0 10f
XNQ3 0 NQ3 0 0 VN VN NQL3 sky130_fd_sc_hd__dfxtp_1
CNQ3 NQ3 0 10f

* only the vectors that the extractor reads
.save v(vdd) v(clk) v(wlen) v(wld) v(wl14_0) v(sae) v(dl0) v(dlb0) v(dl1) v(dlb1) v(dl2) v(dlb2) v(dl3) v(dlb3) v(vc) v(cwl14) v(cdl) v(cdlb) v(xcio.q14) v(xcio.qb14)
+ v(nsae) v(nq0) v(nq1) v(nq2) v(nq3)
* Step control: trtol=1, as the macro's decks (benches/access.sp,
* benches/model/macro.sp), so that the path section's split at SAE is read
* on the steps that the macro's is. At ngspice's default (trtol 7) the steps
* grew to 0.17 ns across SAE's rise at ff_hot, 1.26 V, where the split grows
* by about 0.9 V/ns, and the split at SAE read 132.1 mV against 169.3 mV at
* trtol=1 (the macro's: 170.0 mV). At trtol=1 blocks.sp took 2 min 24 s at
* ss_cold and 2 min 45 s at ff_hot, against 1 min 51 s at ss_cold at the
* default.
.options trtol=1
.control
* steps of at most 0.2 ns: with the default 0.5 ns the amplifiers' decisions
* at small splits came out wrong at sf_cold (no output moved in a read); 0.2
* ns reads as 0.05 ns does there
tran 0.5n 500n 0 0.2n
wrdata path.txt v(vdd) v(clk) v(wlen) v(wld) v(wl14_0) v(sae) v(dl0) v(dlb0) v(dl1) v(dlb1) v(dl2) v(dlb2) v(dl3) v(dlb3)
wrdata cell.txt v(vc) v(cwl14) v(cdl) v(cdlb) v(xcio.q14) v(xcio.qb14)
wrdata sense.txt v(nsae) v(nq0) v(nq1) v(nq2) v(nq3)
.endc
.end
