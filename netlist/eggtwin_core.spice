* eggtwin_core: the Eggtwin macro on transistors. 16 x 16 coupled cells,
* 64 x 4 in normal mode (CL = 0), 32 x 4 in coupling mode (CL = 1).
* Row r = A[5:2], pair p = A[5:3], word group c = A[1:0]; bit b of word
* group c sits in column 4c + b. Every row's wordline is divided into four
* segments WL[r][c], so only the addressed word's cells see a wordline.
.subckt eggtwin_core CLK CE WE CL A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 Q3 Q2 Q1 Q0 VDD VSS
XM CLK CE WE CL A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 Q3 Q2 Q1 Q0 VDD VDD VDD VDD VSS eggtwin_macro
.ends

* eggtwin_macro: the macro with the supply of each block on a pin of its own
* (VDDA array, VDDD decoder and timing chain, VDDC control, VDDS slices), so
* that a bench can measure each block's current. eggtwin_core joins them.
.subckt eggtwin_macro CLK CE WE CL A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 Q3 Q2 Q1 Q0 VDDA VDDD VDDC VDDS VSS
XCTL CLK CE WE CL A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 WLD CHN RA5 RA4 RA3 RA2 RA1 RA0 RWE RD3 RD2 RD1 RD0 CLI WLEN WEN PREB SAE RDQB VDDC VSS eggtwin_ctrl
XPRE RA5 RA4 RA3 RA2 CLI RWE RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 VDDD VSS eggtwin_predec
XSEL RA1 RA0 WLEN WSELB0 WSELB1 WSELB2 WSELB3 DSELB CSEL0 CSEL1 CSEL2 CSEL3 CSELB0 CSELB1 CSELB2 CSELB3 CHN VDDD VSS eggtwin_wlsel
* wordline segments
XWL0_0 RWLB0 WSELB0 WL0_0 VDDD VSS eggtwin_wldrv
XWL0_1 RWLB0 WSELB1 WL0_1 VDDD VSS eggtwin_wldrv
XWL0_2 RWLB0 WSELB2 WL0_2 VDDD VSS eggtwin_wldrv
XWL0_3 RWLB0 WSELB3 WL0_3 VDDD VSS eggtwin_wldrv
XWL1_0 RWLB1 WSELB0 WL1_0 VDDD VSS eggtwin_wldrv
XWL1_1 RWLB1 WSELB1 WL1_1 VDDD VSS eggtwin_wldrv
XWL1_2 RWLB1 WSELB2 WL1_2 VDDD VSS eggtwin_wldrv
XWL1_3 RWLB1 WSELB3 WL1_3 VDDD VSS eggtwin_wldrv
XWL2_0 RWLB2 WSELB0 WL2_0 VDDD VSS eggtwin_wldrv
XWL2_1 RWLB2 WSELB1 WL2_1 VDDD VSS eggtwin_wldrv
XWL2_2 RWLB2 WSELB2 WL2_2 VDDD VSS eggtwin_wldrv
XWL2_3 RWLB2 WSELB3 WL2_3 VDDD VSS eggtwin_wldrv
XWL3_0 RWLB3 WSELB0 WL3_0 VDDD VSS eggtwin_wldrv
XWL3_1 RWLB3 WSELB1 WL3_1 VDDD VSS eggtwin_wldrv
XWL3_2 RWLB3 WSELB2 WL3_2 VDDD VSS eggtwin_wldrv
XWL3_3 RWLB3 WSELB3 WL3_3 VDDD VSS eggtwin_wldrv
XWL4_0 RWLB4 WSELB0 WL4_0 VDDD VSS eggtwin_wldrv
XWL4_1 RWLB4 WSELB1 WL4_1 VDDD VSS eggtwin_wldrv
XWL4_2 RWLB4 WSELB2 WL4_2 VDDD VSS eggtwin_wldrv
XWL4_3 RWLB4 WSELB3 WL4_3 VDDD VSS eggtwin_wldrv
XWL5_0 RWLB5 WSELB0 WL5_0 VDDD VSS eggtwin_wldrv
XWL5_1 RWLB5 WSELB1 WL5_1 VDDD VSS eggtwin_wldrv
XWL5_2 RWLB5 WSELB2 WL5_2 VDDD VSS eggtwin_wldrv
XWL5_3 RWLB5 WSELB3 WL5_3 VDDD VSS eggtwin_wldrv
XWL6_0 RWLB6 WSELB0 WL6_0 VDDD VSS eggtwin_wldrv
XWL6_1 RWLB6 WSELB1 WL6_1 VDDD VSS eggtwin_wldrv
XWL6_2 RWLB6 WSELB2 WL6_2 VDDD VSS eggtwin_wldrv
XWL6_3 RWLB6 WSELB3 WL6_3 VDDD VSS eggtwin_wldrv
XWL7_0 RWLB7 WSELB0 WL7_0 VDDD VSS eggtwin_wldrv
XWL7_1 RWLB7 WSELB1 WL7_1 VDDD VSS eggtwin_wldrv
XWL7_2 RWLB7 WSELB2 WL7_2 VDDD VSS eggtwin_wldrv
XWL7_3 RWLB7 WSELB3 WL7_3 VDDD VSS eggtwin_wldrv
XWL8_0 RWLB8 WSELB0 WL8_0 VDDD VSS eggtwin_wldrv
XWL8_1 RWLB8 WSELB1 WL8_1 VDDD VSS eggtwin_wldrv
XWL8_2 RWLB8 WSELB2 WL8_2 VDDD VSS eggtwin_wldrv
XWL8_3 RWLB8 WSELB3 WL8_3 VDDD VSS eggtwin_wldrv
XWL9_0 RWLB9 WSELB0 WL9_0 VDDD VSS eggtwin_wldrv
XWL9_1 RWLB9 WSELB1 WL9_1 VDDD VSS eggtwin_wldrv
XWL9_2 RWLB9 WSELB2 WL9_2 VDDD VSS eggtwin_wldrv
XWL9_3 RWLB9 WSELB3 WL9_3 VDDD VSS eggtwin_wldrv
XWL10_0 RWLB10 WSELB0 WL10_0 VDDD VSS eggtwin_wldrv
XWL10_1 RWLB10 WSELB1 WL10_1 VDDD VSS eggtwin_wldrv
XWL10_2 RWLB10 WSELB2 WL10_2 VDDD VSS eggtwin_wldrv
XWL10_3 RWLB10 WSELB3 WL10_3 VDDD VSS eggtwin_wldrv
XWL11_0 RWLB11 WSELB0 WL11_0 VDDD VSS eggtwin_wldrv
XWL11_1 RWLB11 WSELB1 WL11_1 VDDD VSS eggtwin_wldrv
XWL11_2 RWLB11 WSELB2 WL11_2 VDDD VSS eggtwin_wldrv
XWL11_3 RWLB11 WSELB3 WL11_3 VDDD VSS eggtwin_wldrv
XWL12_0 RWLB12 WSELB0 WL12_0 VDDD VSS eggtwin_wldrv
XWL12_1 RWLB12 WSELB1 WL12_1 VDDD VSS eggtwin_wldrv
XWL12_2 RWLB12 WSELB2 WL12_2 VDDD VSS eggtwin_wldrv
XWL12_3 RWLB12 WSELB3 WL12_3 VDDD VSS eggtwin_wldrv
XWL13_0 RWLB13 WSELB0 WL13_0 VDDD VSS eggtwin_wldrv
XWL13_1 RWLB13 WSELB1 WL13_1 VDDD VSS eggtwin_wldrv
XWL13_2 RWLB13 WSELB2 WL13_2 VDDD VSS eggtwin_wldrv
XWL13_3 RWLB13 WSELB3 WL13_3 VDDD VSS eggtwin_wldrv
XWL14_0 RWLB14 WSELB0 WL14_0 VDDD VSS eggtwin_wldrv
XWL14_1 RWLB14 WSELB1 WL14_1 VDDD VSS eggtwin_wldrv
XWL14_2 RWLB14 WSELB2 WL14_2 VDDD VSS eggtwin_wldrv
XWL14_3 RWLB14 WSELB3 WL14_3 VDDD VSS eggtwin_wldrv
XWL15_0 RWLB15 WSELB0 WL15_0 VDDD VSS eggtwin_wldrv
XWL15_1 RWLB15 WSELB1 WL15_1 VDDD VSS eggtwin_wldrv
XWL15_2 RWLB15 WSELB2 WL15_2 VDDD VSS eggtwin_wldrv
XWL15_3 RWLB15 WSELB3 WL15_3 VDDD VSS eggtwin_wldrv
* dummy segment: the far end WLD of a segment driven like the others (a
* DSELB line loaded by sixteen NOR2 inputs, four cells' access gates), by
* which the phase logic times CLK fall (WEN and PREB wait for it to fall).
* The dummy cells' bitlines are their own: tied to the rail they would draw a
* read current through every cycle's dummy pulse (0.6 pC a read at 1.2 V).
XDW0 VSS DSELB WLD VDDD VSS eggtwin_wldrv
XDW1 VDDD DSELB DWL1 VDDD VSS eggtwin_wldrv
XDW2 VDDD DSELB DWL2 VDDD VSS eggtwin_wldrv
XDW3 VDDD DSELB DWL3 VDDD VSS eggtwin_wldrv
XDW4 VDDD DSELB DWL4 VDDD VSS eggtwin_wldrv
XDW5 VDDD DSELB DWL5 VDDD VSS eggtwin_wldrv
XDW6 VDDD DSELB DWL6 VDDD VSS eggtwin_wldrv
XDW7 VDDD DSELB DWL7 VDDD VSS eggtwin_wldrv
XDW8 VDDD DSELB DWL8 VDDD VSS eggtwin_wldrv
XDW9 VDDD DSELB DWL9 VDDD VSS eggtwin_wldrv
XDW10 VDDD DSELB DWL10 VDDD VSS eggtwin_wldrv
XDW11 VDDD DSELB DWL11 VDDD VSS eggtwin_wldrv
XDW12 VDDD DSELB DWL12 VDDD VSS eggtwin_wldrv
XDW13 VDDD DSELB DWL13 VDDD VSS eggtwin_wldrv
XDC0 DBL0 DBLB0 WLD VSS DQ0 DQB0 DX0 VDDA VSS eggtwin_bitcell
XDC1 DBL1 DBLB1 WLD VSS DQ1 DQB1 DX1 VDDA VSS eggtwin_bitcell
XDC2 DBL2 DBLB2 WLD VSS DQ2 DQB2 DX2 VDDA VSS eggtwin_bitcell
XDC3 DBL3 DBLB3 WLD VSS DQ3 DQB3 DX3 VDDA VSS eggtwin_bitcell
* replica row and replica bitline (design review R9): the replica row RWL is
* two segment drivers in parallel (each with a real segment's load of four
* cells' access gates), selected by RDQB (low in a read) and timed by DSELB
* as every segment is by its word select, so RWL rises with the addressed
* segment, in reads only; the two take the places of two of DSELB's
* sixteen dummy loads, so DSELB still carries a word select's load. The
* replica's eight cells discharge RBL, and the chain (eggtwin_delay) and
* the control's set NAND raise SAE once RBL has fallen by about |Vtp|.
XRW0 RDQB DSELB RWL VDDD VSS eggtwin_wldrv
XRW1 RDQB DSELB RWL VDDD VSS eggtwin_wldrv
XRPL RWL CLI PREB RBL VDDA VSS eggtwin_replica
XDLY RBL CHN VDDD VSS eggtwin_delay
* array: column 4c + b; slice b's data lines DL[b], DLB[b]
XIO0 WL0_0 WL1_0 WL2_0 WL3_0 WL4_0 WL5_0 WL6_0 WL7_0 WL8_0 WL9_0 WL10_0 WL11_0 WL12_0 WL13_0 WL14_0 WL15_0 CLI PREB CSEL0 CSELB0 DL0 DLB0 RD0 WEN SAE Q0 VDDA VDDS VSS eggtwin_colio
XCOL1 WL0_0 WL1_0 WL2_0 WL3_0 WL4_0 WL5_0 WL6_0 WL7_0 WL8_0 WL9_0 WL10_0 WL11_0 WL12_0 WL13_0 WL14_0 WL15_0 CLI PREB CSEL0 CSELB0 DL1 DLB1 VDDA VSS eggtwin_col
XCOL2 WL0_0 WL1_0 WL2_0 WL3_0 WL4_0 WL5_0 WL6_0 WL7_0 WL8_0 WL9_0 WL10_0 WL11_0 WL12_0 WL13_0 WL14_0 WL15_0 CLI PREB CSEL0 CSELB0 DL2 DLB2 VDDA VSS eggtwin_col
XCOL3 WL0_0 WL1_0 WL2_0 WL3_0 WL4_0 WL5_0 WL6_0 WL7_0 WL8_0 WL9_0 WL10_0 WL11_0 WL12_0 WL13_0 WL14_0 WL15_0 CLI PREB CSEL0 CSELB0 DL3 DLB3 VDDA VSS eggtwin_col
XCOL4 WL0_1 WL1_1 WL2_1 WL3_1 WL4_1 WL5_1 WL6_1 WL7_1 WL8_1 WL9_1 WL10_1 WL11_1 WL12_1 WL13_1 WL14_1 WL15_1 CLI PREB CSEL1 CSELB1 DL0 DLB0 VDDA VSS eggtwin_col
XCOL5 WL0_1 WL1_1 WL2_1 WL3_1 WL4_1 WL5_1 WL6_1 WL7_1 WL8_1 WL9_1 WL10_1 WL11_1 WL12_1 WL13_1 WL14_1 WL15_1 CLI PREB CSEL1 CSELB1 DL1 DLB1 VDDA VSS eggtwin_col
XCOL6 WL0_1 WL1_1 WL2_1 WL3_1 WL4_1 WL5_1 WL6_1 WL7_1 WL8_1 WL9_1 WL10_1 WL11_1 WL12_1 WL13_1 WL14_1 WL15_1 CLI PREB CSEL1 CSELB1 DL2 DLB2 VDDA VSS eggtwin_col
XCOL7 WL0_1 WL1_1 WL2_1 WL3_1 WL4_1 WL5_1 WL6_1 WL7_1 WL8_1 WL9_1 WL10_1 WL11_1 WL12_1 WL13_1 WL14_1 WL15_1 CLI PREB CSEL1 CSELB1 DL3 DLB3 VDDA VSS eggtwin_col
XCOL8 WL0_2 WL1_2 WL2_2 WL3_2 WL4_2 WL5_2 WL6_2 WL7_2 WL8_2 WL9_2 WL10_2 WL11_2 WL12_2 WL13_2 WL14_2 WL15_2 CLI PREB CSEL2 CSELB2 DL0 DLB0 VDDA VSS eggtwin_col
XCOL9 WL0_2 WL1_2 WL2_2 WL3_2 WL4_2 WL5_2 WL6_2 WL7_2 WL8_2 WL9_2 WL10_2 WL11_2 WL12_2 WL13_2 WL14_2 WL15_2 CLI PREB CSEL2 CSELB2 DL1 DLB1 VDDA VSS eggtwin_col
XCOL10 WL0_2 WL1_2 WL2_2 WL3_2 WL4_2 WL5_2 WL6_2 WL7_2 WL8_2 WL9_2 WL10_2 WL11_2 WL12_2 WL13_2 WL14_2 WL15_2 CLI PREB CSEL2 CSELB2 DL2 DLB2 VDDA VSS eggtwin_col
XCOL11 WL0_2 WL1_2 WL2_2 WL3_2 WL4_2 WL5_2 WL6_2 WL7_2 WL8_2 WL9_2 WL10_2 WL11_2 WL12_2 WL13_2 WL14_2 WL15_2 CLI PREB CSEL2 CSELB2 DL3 DLB3 VDDA VSS eggtwin_col
XCOL12 WL0_3 WL1_3 WL2_3 WL3_3 WL4_3 WL5_3 WL6_3 WL7_3 WL8_3 WL9_3 WL10_3 WL11_3 WL12_3 WL13_3 WL14_3 WL15_3 CLI PREB CSEL3 CSELB3 DL0 DLB0 VDDA VSS eggtwin_col
XCOL13 WL0_3 WL1_3 WL2_3 WL3_3 WL4_3 WL5_3 WL6_3 WL7_3 WL8_3 WL9_3 WL10_3 WL11_3 WL12_3 WL13_3 WL14_3 WL15_3 CLI PREB CSEL3 CSELB3 DL1 DLB1 VDDA VSS eggtwin_col
XCOL14 WL0_3 WL1_3 WL2_3 WL3_3 WL4_3 WL5_3 WL6_3 WL7_3 WL8_3 WL9_3 WL10_3 WL11_3 WL12_3 WL13_3 WL14_3 WL15_3 CLI PREB CSEL3 CSELB3 DL2 DLB2 VDDA VSS eggtwin_col
XCOL15 WL0_3 WL1_3 WL2_3 WL3_3 WL4_3 WL5_3 WL6_3 WL7_3 WL8_3 WL9_3 WL10_3 WL11_3 WL12_3 WL13_3 WL14_3 WL15_3 CLI PREB CSEL3 CSELB3 DL3 DLB3 VDDA VSS eggtwin_col
* slices 1 to 3 (slice 0's are in the critical column)
XWD1 DL1 DLB1 RD1 WEN VDDS VSS eggtwin_wdrv
XSA1 DL1 DLB1 SAE PREB Q1 VDDS VSS eggtwin_sense
XWD2 DL2 DLB2 RD2 WEN VDDS VSS eggtwin_wdrv
XSA2 DL2 DLB2 SAE PREB Q2 VDDS VSS eggtwin_sense
XWD3 DL3 DLB3 RD3 WEN VDDS VSS eggtwin_wdrv
XSA3 DL3 DLB3 SAE PREB Q3 VDDS VSS eggtwin_sense
* estimated wire loads, at 0.12 fF/um of metal with its neighbours
CWWL0_0 WL0_0 VSS 1.3f
CWWL0_1 WL0_1 VSS 1.3f
CWWL0_2 WL0_2 VSS 1.3f
CWWL0_3 WL0_3 VSS 1.3f
CWWL1_0 WL1_0 VSS 1.3f
CWWL1_1 WL1_1 VSS 1.3f
CWWL1_2 WL1_2 VSS 1.3f
CWWL1_3 WL1_3 VSS 1.3f
CWWL2_0 WL2_0 VSS 1.3f
CWWL2_1 WL2_1 VSS 1.3f
CWWL2_2 WL2_2 VSS 1.3f
CWWL2_3 WL2_3 VSS 1.3f
CWWL3_0 WL3_0 VSS 1.3f
CWWL3_1 WL3_1 VSS 1.3f
CWWL3_2 WL3_2 VSS 1.3f
CWWL3_3 WL3_3 VSS 1.3f
CWWL4_0 WL4_0 VSS 1.3f
CWWL4_1 WL4_1 VSS 1.3f
CWWL4_2 WL4_2 VSS 1.3f
CWWL4_3 WL4_3 VSS 1.3f
CWWL5_0 WL5_0 VSS 1.3f
CWWL5_1 WL5_1 VSS 1.3f
CWWL5_2 WL5_2 VSS 1.3f
CWWL5_3 WL5_3 VSS 1.3f
CWWL6_0 WL6_0 VSS 1.3f
CWWL6_1 WL6_1 VSS 1.3f
CWWL6_2 WL6_2 VSS 1.3f
CWWL6_3 WL6_3 VSS 1.3f
CWWL7_0 WL7_0 VSS 1.3f
CWWL7_1 WL7_1 VSS 1.3f
CWWL7_2 WL7_2 VSS 1.3f
CWWL7_3 WL7_3 VSS 1.3f
CWWL8_0 WL8_0 VSS 1.3f
CWWL8_1 WL8_1 VSS 1.3f
CWWL8_2 WL8_2 VSS 1.3f
CWWL8_3 WL8_3 VSS 1.3f
CWWL9_0 WL9_0 VSS 1.3f
CWWL9_1 WL9_1 VSS 1.3f
CWWL9_2 WL9_2 VSS 1.3f
CWWL9_3 WL9_3 VSS 1.3f
CWWL10_0 WL10_0 VSS 1.3f
CWWL10_1 WL10_1 VSS 1.3f
CWWL10_2 WL10_2 VSS 1.3f
CWWL10_3 WL10_3 VSS 1.3f
CWWL11_0 WL11_0 VSS 1.3f
CWWL11_1 WL11_1 VSS 1.3f
CWWL11_2 WL11_2 VSS 1.3f
CWWL11_3 WL11_3 VSS 1.3f
CWWL12_0 WL12_0 VSS 1.3f
CWWL12_1 WL12_1 VSS 1.3f
CWWL12_2 WL12_2 VSS 1.3f
CWWL12_3 WL12_3 VSS 1.3f
CWWL13_0 WL13_0 VSS 1.3f
CWWL13_1 WL13_1 VSS 1.3f
CWWL13_2 WL13_2 VSS 1.3f
CWWL13_3 WL13_3 VSS 1.3f
CWWL14_0 WL14_0 VSS 1.3f
CWWL14_1 WL14_1 VSS 1.3f
CWWL14_2 WL14_2 VSS 1.3f
CWWL14_3 WL14_3 VSS 1.3f
CWWL15_0 WL15_0 VSS 1.3f
CWWL15_1 WL15_1 VSS 1.3f
CWWL15_2 WL15_2 VSS 1.3f
CWWL15_3 WL15_3 VSS 1.3f
CWWLD WLD VSS 1.3f
* the replica row (two segments' length), the replica bitline's periphery
* wiring (the drawn column's BL wiring less its sixteen cells' own), RDQB
CWRWL RWL VSS 2.6f
CWRBL RBL VSS 3f
CWRDQB RDQB VSS 2f
CWRWLB0 RWLB0 VSS 5f
CWRWLB1 RWLB1 VSS 5f
CWRWLB2 RWLB2 VSS 5f
CWRWLB3 RWLB3 VSS 5f
CWRWLB4 RWLB4 VSS 5f
CWRWLB5 RWLB5 VSS 5f
CWRWLB6 RWLB6 VSS 5f
CWRWLB7 RWLB7 VSS 5f
CWRWLB8 RWLB8 VSS 5f
CWRWLB9 RWLB9 VSS 5f
CWRWLB10 RWLB10 VSS 5f
CWRWLB11 RWLB11 VSS 5f
CWRWLB12 RWLB12 VSS 5f
CWRWLB13 RWLB13 VSS 5f
CWRWLB14 RWLB14 VSS 5f
CWRWLB15 RWLB15 VSS 5f
CWWSELB0 WSELB0 VSS 4.6f
CWCSEL0 CSEL0 VSS 5f
CWCSELB0 CSELB0 VSS 5f
CWWSELB1 WSELB1 VSS 4.6f
CWCSEL1 CSEL1 VSS 5f
CWCSELB1 CSELB1 VSS 5f
CWWSELB2 WSELB2 VSS 4.6f
CWCSEL2 CSEL2 VSS 5f
CWCSELB2 CSELB2 VSS 5f
CWWSELB3 WSELB3 VSS 4.6f
CWCSEL3 CSEL3 VSS 5f
CWCSELB3 CSELB3 VSS 5f
CWDSELB DSELB VSS 4.6f
* data lines: 5 fF each for the run across the array to the slice's other
* three mux legs; slices 1 to 3 (schematic amplifier and driver, no wiring of
* their own) also carry the drawn slice's own data-line wiring, DL 15.16 fF
* and DLB 15.16 fF (the drawn column's extraction, signoff run
* signoff/column.toml, commit 4118a07), which slice 0's extracted netlist
* holds itself: 5 + 15.16 = 20.16 fF
CWDL0 DL0 VSS 5f
CWDLB0 DLB0 VSS 5f
CWDL1 DL1 VSS 20.16f
CWDLB1 DLB1 VSS 20.16f
CWDL2 DL2 VSS 20.16f
CWDLB2 DLB2 VSS 20.16f
CWDL3 DL3 VSS 20.16f
CWDLB3 DLB3 VSS 20.16f
CWPREB PREB VSS 10f
CWSAE SAE VSS 5f
CWWEN WEN VSS 5f
CWCLI CLI VSS 20f
.ends
