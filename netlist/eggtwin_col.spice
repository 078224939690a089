* eggtwin_col: one column of the array: 16 cells, precharge, one mux leg and
* the estimated wire load of its bitlines (the fifteen columns that are not
* drawn; the drawn column eggtwin_colio holds the same devices, no load).
* Rows 2p and 2p+1 form pair p. The odd row is the leaf turned by 180 degrees:
* its BL and BLB pins swap, so its Q is the BLB-side node. X of row 2p goes to
* QB of row 2p+1 (the BL-side node), X of row 2p+1 to QB of row 2p (the
* BLB-side node): one link joins the two BL-side nodes, the other the two
* BLB-side nodes.
.subckt eggtwin_col WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 CL PREB CSEL CSELB DL DLB VDD VSS
XC0 BL BLB WL0 CL Q0 QB0 QB1 VDD VSS eggtwin_bitcell
XC1 BLB BL WL1 CL Q1 QB1 QB0 VDD VSS eggtwin_bitcell
XC2 BL BLB WL2 CL Q2 QB2 QB3 VDD VSS eggtwin_bitcell
XC3 BLB BL WL3 CL Q3 QB3 QB2 VDD VSS eggtwin_bitcell
XC4 BL BLB WL4 CL Q4 QB4 QB5 VDD VSS eggtwin_bitcell
XC5 BLB BL WL5 CL Q5 QB5 QB4 VDD VSS eggtwin_bitcell
XC6 BL BLB WL6 CL Q6 QB6 QB7 VDD VSS eggtwin_bitcell
XC7 BLB BL WL7 CL Q7 QB7 QB6 VDD VSS eggtwin_bitcell
XC8 BL BLB WL8 CL Q8 QB8 QB9 VDD VSS eggtwin_bitcell
XC9 BLB BL WL9 CL Q9 QB9 QB8 VDD VSS eggtwin_bitcell
XC10 BL BLB WL10 CL Q10 QB10 QB11 VDD VSS eggtwin_bitcell
XC11 BLB BL WL11 CL Q11 QB11 QB10 VDD VSS eggtwin_bitcell
XC12 BL BLB WL12 CL Q12 QB12 QB13 VDD VSS eggtwin_bitcell
XC13 BLB BL WL13 CL Q13 QB13 QB12 VDD VSS eggtwin_bitcell
XC14 BL BLB WL14 CL Q14 QB14 QB15 VDD VSS eggtwin_bitcell
XC15 BLB BL WL15 CL Q15 QB15 QB14 VDD VSS eggtwin_bitcell
XPRE BL BLB PREB VDD eggtwin_precharge
XMUX BL BLB DL DLB CSEL CSELB VDD VSS eggtwin_muxleg
* estimated wire load, taken from the drawn column (layout/eggtwin_colio.tcl,
* C-only extraction by `signoff run signoff/column.toml -j 2` on the tree of
* commit 412f79a): the periphery's share only, since the sixteen cells here
* are the extracted bitcell, which carries its own wiring. The drawn column's
* BL holds 8 cells' BL pins and 8 turned cells' BLB pins (BLB the same):
*   the cell's own C on its pins (its extraction): BL 0.874 fF, BLB 0.817 fF
*   16 cells: 8 x (0.874 + 0.817) = 13.53 fF
*   BL:  15.86 - 13.53 = 2.34 fF    BLB: 15.87 - 13.53 = 2.34 fF
* (precharge, mux leg, the drops to them, and the coupling between cells)
CWBL BL VSS 2.34f
CWBLB BLB VSS 2.34f
.ends
