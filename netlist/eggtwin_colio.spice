* eggtwin_colio: the critical column, drawn (layout/eggtwin_colio.tcl): column 0
* of slice 0 with the slice's write driver and sense amplifier. It holds its
* devices itself, not through eggtwin_col, since this netlist is also the
* schematic that the drawn column is compared with (LVS): no estimated wire
* load here, the extraction gives the wiring. VDDA feeds the cells and the
* precharge, VDDS the write driver and sense amplifier.
* Rows 2p and 2p+1 form pair p; the odd row is the leaf turned by 180
* degrees (BL and BLB pins swapped, its Q the BLB-side node); X of row 2p goes
* to QB of row 2p+1 (the BL-side node), X of row 2p+1 to QB of row 2p (the
* BLB-side node).
.subckt eggtwin_colio WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 CL PREB CSEL CSELB DL DLB D WEN SAE Q VDDA VDDS VSS
XC0 BL BLB WL0 CL Q0 QB0 QB1 VDDA VSS eggtwin_bitcell
XC1 BLB BL WL1 CL Q1 QB1 QB0 VDDA VSS eggtwin_bitcell
XC2 BL BLB WL2 CL Q2 QB2 QB3 VDDA VSS eggtwin_bitcell
XC3 BLB BL WL3 CL Q3 QB3 QB2 VDDA VSS eggtwin_bitcell
XC4 BL BLB WL4 CL Q4 QB4 QB5 VDDA VSS eggtwin_bitcell
XC5 BLB BL WL5 CL Q5 QB5 QB4 VDDA VSS eggtwin_bitcell
XC6 BL BLB WL6 CL Q6 QB6 QB7 VDDA VSS eggtwin_bitcell
XC7 BLB BL WL7 CL Q7 QB7 QB6 VDDA VSS eggtwin_bitcell
XC8 BL BLB WL8 CL Q8 QB8 QB9 VDDA VSS eggtwin_bitcell
XC9 BLB BL WL9 CL Q9 QB9 QB8 VDDA VSS eggtwin_bitcell
XC10 BL BLB WL10 CL Q10 QB10 QB11 VDDA VSS eggtwin_bitcell
XC11 BLB BL WL11 CL Q11 QB11 QB10 VDDA VSS eggtwin_bitcell
XC12 BL BLB WL12 CL Q12 QB12 QB13 VDDA VSS eggtwin_bitcell
XC13 BLB BL WL13 CL Q13 QB13 QB12 VDDA VSS eggtwin_bitcell
XC14 BL BLB WL14 CL Q14 QB14 QB15 VDDA VSS eggtwin_bitcell
XC15 BLB BL WL15 CL Q15 QB15 QB14 VDDA VSS eggtwin_bitcell
XPRE BL BLB PREB VDDA eggtwin_precharge
XMUX BL BLB DL DLB CSEL CSELB VDDA VSS eggtwin_muxleg
XWD DL DLB D WEN VDDS VSS eggtwin_wdrv
XSA DL DLB SAE PREB Q VDDS VSS eggtwin_sense
.ends
