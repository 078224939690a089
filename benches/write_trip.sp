* write_trip: the bitline that a coupled write drives low, against the pair's two pull-ups, with mismatch
* The critical column eggtwin_colio (16 cells, precharge, mux leg, write
* driver, sense amplifier) in coupling mode (CL high) at vdd. Pair 0 (rows 0
* and 1) stores 1: its two BL-side nodes (row 0's Q, row 1's QB, joined by
* the link) are high. The coupled write of 0: both wordlines of the pair
* high, the column selected (CSEL high, CSELB low), WEN high, D low, so the
* write driver pulls DL and, through the mux leg, BL low; precharge off
* (PREB high). Controls come from kit buffers on the rail.
*
* The measure, with the pair held: the pair's two BLB-side nodes (row 0's
* QB, row 1's Q) are held at 0 V by bench sources, so the pair cannot flip
* and both BL-side pull-ups stay fully on (gate at 0 V) while their nodes
* are pulled towards BL through the two access devices. That is the most
* current that the pair's pull-ups can push into BL at any moment of the
* write before it flips. The operating point then gives:
*   wt_bl_mv  BL in mV: the level that the mux leg and write driver hold
*             against two pull-ups (the row: at most 100 mV at sf, 0 C)
*   wt_dl_mv  DL in mV: the write driver's share of it
*   wt_node_mv the pair's BL-side node in mV (row 0's Q): how far the
*             access devices pull it towards BL
.param vdd=1.14
.include ../build/xschem/eggtwin_bitcell.spice
.include ../build/xschem/eggtwin_precharge.spice
.include ../build/xschem/eggtwin_muxleg.spice
.include ../build/xschem/eggtwin_wdrv.spice
.include ../build/xschem/eggtwin_sense.spice
.include ../netlist/eggtwin_colio.spice
VDDA VDDA 0 {vdd}
VDD VDD 0 {vdd}
VHI SHI 0 {vdd}
VLO SLO 0 0
XB1 SHI 0 0 VDD VDD CL sky130_fd_sc_hd__buf_4
XB2 SHI 0 0 VDD VDD PREB sky130_fd_sc_hd__buf_8
XB3 SHI 0 0 VDD VDD WEN sky130_fd_sc_hd__buf_4
XB4 SLO 0 0 VDD VDD D sky130_fd_sc_hd__buf_2
XB5 SHI 0 0 VDD VDD CSEL sky130_fd_sc_hd__buf_2
XB6 SLO 0 0 VDD VDD CSELB sky130_fd_sc_hd__buf_2
XB7 SHI 0 0 VDD VDD WL0 sky130_fd_sc_hd__buf_2
XB8 SHI 0 0 VDD VDD WL1 sky130_fd_sc_hd__buf_2
XB9 SLO 0 0 VDD VDD SAE sky130_fd_sc_hd__buf_2
XC WL0 WL1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 CL PREB CSEL CSELB DL DLB D WEN SAE Q VDDA VDD 0 eggtwin_colio
* the slice's three other mux legs, off (CSEL low, CSELB high)
XM1 VDDA VDDA DL DLB 0 VDD VDD 0 eggtwin_muxleg
XM2 VDDA VDDA DL DLB 0 VDD VDD 0 eggtwin_muxleg
XM3 VDDA VDDA DL DLB 0 VDD VDD 0 eggtwin_muxleg
* the pair held: its BLB-side nodes at 0 V
VH0 XC.QB0 0 0
VH1 XC.Q1 0 0
.nodeset v(xc.q0)={vdd} v(xc.qb1)={vdd}
.control
op
let wt_bl_mv = v(xc.bl) * 1e3
let wt_dl_mv = v(dl) * 1e3
let wt_node_mv = v(xc.q0) * 1e3
print wt_bl_mv wt_dl_mv wt_node_mv
.endc
.end
