* eggtwin_colio: the critical column: column 0 of slice 0 with the slice's
* write driver and sense amplifier. This is the block that is drawn. VDDA
* feeds the column, VDDS the write driver and sense amplifier.
.subckt eggtwin_colio WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 CL PREB CSEL CSELB DL DLB D WEN SAE Q VDDA VDDS VSS
XCOL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 CL PREB CSEL CSELB DL DLB VDDA VSS eggtwin_col
XWD DL DLB D WEN VDDS VSS eggtwin_wdrv
XSA DL DLB SAE PREB Q VDDS VSS eggtwin_sense
.ends
