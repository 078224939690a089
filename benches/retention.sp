* retention: a coupled pair held at 0.7 V keeps its data and reads back at vdd
* The critical column (16 cells, precharge, mux leg, write driver, sense
* amplifier) in coupling mode. Pair 0 is written with 1 and pair 1 with 0 at
* vdd (the rail first ramps up from 0 V in 4 ns, so that the operating point
* is the trivial one); the rail ramps to 0.7 V in 100 ns, holds 1 us, ramps
* back; then pair
* 0 and pair 1 are read (one wordline each) through the sense amplifier.
* read_ok = 1 when both reads give the written data. The column's controls
* come from kit buffers on the same rail, fed by sources with 0.2 ns edges.
* The pair's hold margin against the rail (butterflies of the held pair) is
* the model's hold bench, benches/model/hold.sp; a butterfly here, as DC
* sweeps beside the column, cost about 18 s a sample of this deck's 20 s.
.param vdd=1.14 vhold=0.7
.include ../build/xschem/eggtwin_bitcell.spice
.include ../build/xschem/eggtwin_precharge.spice
.include ../build/xschem/eggtwin_muxleg.spice
.include ../build/xschem/eggtwin_wdrv.spice
.include ../build/xschem/eggtwin_sense.spice
.include ../netlist/eggtwin_colio.spice
VDD VDD 0 PWL(0 0 4n {vdd} 100n {vdd} 200n {vhold} 1200n {vhold} 1300n {vdd})
VCL SCL 0 PWL(0 0 4n {vdd})
* controls: level {vdd}, edges 0.2 ns; each through a kit buffer on the rail
VPREB SPREB 0 PWL(0 0 20n 0 20.2n {vdd} 40n {vdd} 40.2n 0 50n 0 50.2n {vdd} 70n {vdd} 70.2n 0 1400n 0 1400.2n {vdd} 1420n {vdd} 1420.2n 0 1450n 0 1450.2n {vdd} 1470n {vdd} 1470.2n 0)
VWEN SWEN 0 PWL(0 0 21n 0 21.2n {vdd} 35n {vdd} 35.2n 0 51n 0 51.2n {vdd} 65n {vdd} 65.2n 0)
VD SD 0 PWL(0 {vdd} 45n {vdd} 45.2n 0)
VWL0 SWL0 0 PWL(0 0 22n 0 22.2n {vdd} 34n {vdd} 34.2n 0 1401n 0 1401.2n {vdd} 1412n {vdd} 1412.2n 0)
VWL1 SWL1 0 PWL(0 0 22n 0 22.2n {vdd} 34n {vdd} 34.2n 0)
VWL2 SWL2 0 PWL(0 0 52n 0 52.2n {vdd} 64n {vdd} 64.2n 0 1451n 0 1451.2n {vdd} 1462n {vdd} 1462.2n 0)
VWL3 SWL3 0 PWL(0 0 52n 0 52.2n {vdd} 64n {vdd} 64.2n 0)
VSAE SSAE 0 PWL(0 0 1408n 0 1408.2n {vdd} 1418n {vdd} 1418.2n 0 1458n 0 1458.2n {vdd} 1468n {vdd} 1468.2n 0)
XB1 SCL 0 0 VDD VDD CL sky130_fd_sc_hd__buf_4
XB2 SPREB 0 0 VDD VDD PREB sky130_fd_sc_hd__buf_2
XB3 SWEN 0 0 VDD VDD WEN sky130_fd_sc_hd__buf_2
XB4 SD 0 0 VDD VDD D sky130_fd_sc_hd__buf_2
XB5 SWL0 0 0 VDD VDD WL0 sky130_fd_sc_hd__buf_2
XB6 SWL1 0 0 VDD VDD WL1 sky130_fd_sc_hd__buf_2
XB7 SWL2 0 0 VDD VDD WL2 sky130_fd_sc_hd__buf_2
XB8 SWL3 0 0 VDD VDD WL3 sky130_fd_sc_hd__buf_2
XB9 SSAE 0 0 VDD VDD SAE sky130_fd_sc_hd__buf_2
XB10 VDD 0 0 VDD VDD CSEL sky130_fd_sc_hd__buf_2
XB11 0 0 0 VDD VDD CSELB sky130_fd_sc_hd__buf_2
XIO WL0 WL1 WL2 WL3 0 0 0 0 0 0 0 0 0 0 0 0 CL PREB CSEL CSELB DL DLB D WEN SAE Q VDD VDD 0 eggtwin_colio
XQL 0 Q 0 0 VDD VDD QL sky130_fd_sc_hd__dfxtp_1
CQ Q 0 10f
* initial data: each pair at the complement of what it is written with (pair 0
* holds 0 and is written 1, pair 1 holds 1 and is written 0), so that both
* writes flip their cells; the pairs not written hold 0; the two cells of a
* pair alike (BL-side node: Q of the even row, QB of the odd row)
.ic v(xio.q0)=0 v(xio.qb0)={vdd} v(xio.q1)={vdd} v(xio.qb1)=0 v(xio.q2)={vdd} v(xio.qb2)=0 v(xio.q3)=0 v(xio.qb3)={vdd}
.ic v(xio.q4)=0 v(xio.qb4)={vdd} v(xio.q5)={vdd} v(xio.qb5)=0 v(xio.q6)=0 v(xio.qb6)={vdd} v(xio.q7)={vdd} v(xio.qb7)=0 v(xio.q8)=0 v(xio.qb8)={vdd} v(xio.q9)={vdd} v(xio.qb9)=0 v(xio.q10)=0 v(xio.qb10)={vdd} v(xio.q11)={vdd} v(xio.qb11)=0 v(xio.q12)=0 v(xio.qb12)={vdd} v(xio.q13)={vdd} v(xio.qb13)=0 v(xio.q14)=0 v(xio.qb14)={vdd} v(xio.q15)={vdd} v(xio.qb15)=0
.control
tran 5n 1500n
meas tran vr find v(vdd) at=1415n
meas tran qa find v(q) at=1440n
meas tran qb find v(q) at=1490n
meas tran vmin min v(vdd) from=300n to=1100n
let read_ok = (qa gt 0.9*vr) and (qb lt 0.1*vr)
print read_ok
.endc
.end
