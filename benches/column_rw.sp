* column_rw: the drawn critical column alone, coupling mode, 5 MHz: pairs 0 and 7 written with 1 and 0 and read back
* eggtwin_colio (16 cells, precharge, mux leg, write driver, sense amplifier;
* signoff puts in its extracted netlist) with CL high at vdd (1.14 V), one
* 200 ns cycle each (5 MHz): PREB releases the precharge for the first half
* of every cycle. A write raises both wordlines of the pair and WEN for the
* high phase; a read raises the even row's wordline, fires SAE 5 ns later
* and drops the wordline 1 ns after SAE, as the macro's read-done latch does.
* Pair 7 (rows 14 and 15) is the far end of the column from the sense
* amplifier, pair 0 the near end.
*   c0  read pair 3 (starts at 0): Q = 0 before the first counted read
*   c1  write pair 0 with 1 (its cells start at 0)
*   c2  write pair 7 with 0 (its cells start at 1)
*   c3  read pair 0: 1      c4  read pair 7: 0
*   c5  write pair 0 with 0 c6  write pair 7 with 1
*   c7  read pair 7: 1      c8  read pair 0: 0
* A read counts in words_ok when Q after it is the word written (within 10%
* of the rail) and Q before it was the other level: every read changes Q.
* Beside it: split_min_mv, the smallest data-line split at SAE of the four
* reads; q_before_mv, Q after the c0 read; pair0_after_mv, the higher of
* pair 0's two BL-side nodes after its write of 0, and pair7_after_mv, the
* lower of pair 7's after its write of 1.
* Controls come from kit buffers on the rail, fed by sources with 0.2 ns
* edges; Q drives a kit flip-flop's D and 10 fF.
.param vdd=1.14
.param tc=200n t0=20n
.include ../build/xschem/eggtwin_bitcell.spice
.include ../build/xschem/eggtwin_precharge.spice
.include ../build/xschem/eggtwin_muxleg.spice
.include ../build/xschem/eggtwin_wdrv.spice
.include ../build/xschem/eggtwin_sense.spice
.include ../netlist/eggtwin_colio.spice
VDD VDD 0 PWL(0 0 4n {vdd})
VCL SCL 0 PWL(0 0 4n {vdd})
* PREB high (precharge off) 0.5 to 100 ns into every cycle
VPREB SPREB 0 PULSE(0 {vdd} {t0+0.5n} 0.2n 0.2n 99.3n {tc})
* writes c1 c2 c5 c6: WEN 1 to 97 ns; data set at the cycle's start
VWEN SWEN 0 PWL(0 0
+ {t0+1*tc+1n} 0 {t0+1*tc+1.2n} {vdd} {t0+2*tc+97n} {vdd} {t0+2*tc+97.2n} 0
+ {t0+5*tc+1n} 0 {t0+5*tc+1.2n} {vdd} {t0+6*tc+97n} {vdd} {t0+6*tc+97.2n} 0)
VD SD 0 PWL(0 0 {t0+1*tc} 0 {t0+1*tc+0.2n} {vdd} {t0+2*tc} {vdd} {t0+2*tc+0.2n} 0
+ {t0+6*tc} 0 {t0+6*tc+0.2n} {vdd})
* reads c0 c3 c4 c7 c8: SAE 7 to 99 ns
VSAE SSAE 0 PWL(0 0
+ {t0+0*tc+7n} 0 {t0+0*tc+7.2n} {vdd} {t0+0*tc+99n} {vdd} {t0+0*tc+99.2n} 0
+ {t0+3*tc+7n} 0 {t0+3*tc+7.2n} {vdd} {t0+3*tc+99n} {vdd} {t0+3*tc+99.2n} 0
+ {t0+4*tc+7n} 0 {t0+4*tc+7.2n} {vdd} {t0+4*tc+99n} {vdd} {t0+4*tc+99.2n} 0
+ {t0+7*tc+7n} 0 {t0+7*tc+7.2n} {vdd} {t0+7*tc+99n} {vdd} {t0+7*tc+99.2n} 0
+ {t0+8*tc+7n} 0 {t0+8*tc+7.2n} {vdd} {t0+8*tc+99n} {vdd} {t0+8*tc+99.2n} 0)
* wordlines: a write 2 to 95 ns (both rows), a read 2 to 8 ns (even row)
VWL0 SWL0 0 PWL(0 0
+ {t0+1*tc+2n} 0 {t0+1*tc+2.2n} {vdd} {t0+1*tc+95n} {vdd} {t0+1*tc+95.2n} 0
+ {t0+3*tc+2n} 0 {t0+3*tc+2.2n} {vdd} {t0+3*tc+8n} {vdd} {t0+3*tc+8.2n} 0
+ {t0+5*tc+2n} 0 {t0+5*tc+2.2n} {vdd} {t0+5*tc+95n} {vdd} {t0+5*tc+95.2n} 0
+ {t0+8*tc+2n} 0 {t0+8*tc+2.2n} {vdd} {t0+8*tc+8n} {vdd} {t0+8*tc+8.2n} 0)
VWL1 SWL1 0 PWL(0 0
+ {t0+1*tc+2n} 0 {t0+1*tc+2.2n} {vdd} {t0+1*tc+95n} {vdd} {t0+1*tc+95.2n} 0
+ {t0+5*tc+2n} 0 {t0+5*tc+2.2n} {vdd} {t0+5*tc+95n} {vdd} {t0+5*tc+95.2n} 0)
VWL6 SWL6 0 PWL(0 0
+ {t0+0*tc+2n} 0 {t0+0*tc+2.2n} {vdd} {t0+0*tc+8n} {vdd} {t0+0*tc+8.2n} 0)
VWL14 SWL14 0 PWL(0 0
+ {t0+2*tc+2n} 0 {t0+2*tc+2.2n} {vdd} {t0+2*tc+95n} {vdd} {t0+2*tc+95.2n} 0
+ {t0+4*tc+2n} 0 {t0+4*tc+2.2n} {vdd} {t0+4*tc+8n} {vdd} {t0+4*tc+8.2n} 0
+ {t0+6*tc+2n} 0 {t0+6*tc+2.2n} {vdd} {t0+6*tc+95n} {vdd} {t0+6*tc+95.2n} 0
+ {t0+7*tc+2n} 0 {t0+7*tc+2.2n} {vdd} {t0+7*tc+8n} {vdd} {t0+7*tc+8.2n} 0)
VWL15 SWL15 0 PWL(0 0
+ {t0+2*tc+2n} 0 {t0+2*tc+2.2n} {vdd} {t0+2*tc+95n} {vdd} {t0+2*tc+95.2n} 0
+ {t0+6*tc+2n} 0 {t0+6*tc+2.2n} {vdd} {t0+6*tc+95n} {vdd} {t0+6*tc+95.2n} 0)
XB1 SCL 0 0 VDD VDD CL sky130_fd_sc_hd__buf_4
XB2 SPREB 0 0 VDD VDD PREB sky130_fd_sc_hd__buf_2
XB3 SWEN 0 0 VDD VDD WEN sky130_fd_sc_hd__buf_2
XB4 SD 0 0 VDD VDD D sky130_fd_sc_hd__buf_2
XB5 SWL0 0 0 VDD VDD WL0 sky130_fd_sc_hd__buf_2
XB6 SWL1 0 0 VDD VDD WL1 sky130_fd_sc_hd__buf_2
XB7 SWL6 0 0 VDD VDD WL6 sky130_fd_sc_hd__buf_2
XB8 SWL14 0 0 VDD VDD WL14 sky130_fd_sc_hd__buf_2
XB9 SWL15 0 0 VDD VDD WL15 sky130_fd_sc_hd__buf_2
XB10 SSAE 0 0 VDD VDD SAE sky130_fd_sc_hd__buf_2
XB11 VDD 0 0 VDD VDD CSEL sky130_fd_sc_hd__buf_2
XB12 0 0 0 VDD VDD CSELB sky130_fd_sc_hd__buf_2
* the other wordlines held low by one buffer
XB13 0 0 0 VDD VDD WLOFF sky130_fd_sc_hd__buf_2
XIO WL0 WL1 WLOFF WLOFF WLOFF WLOFF WL6 WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WLOFF WL14 WL15
+ CL PREB CSEL CSELB DL DLB D WEN SAE Q VDD VDD 0 eggtwin_colio
XQL 0 Q 0 0 VDD VDD QL sky130_fd_sc_hd__dfxtp_1
CQ Q 0 10f
* start: pair 0 holds 0 and pair 7 holds 1 (the complements of their first
* writes), pair 3 holds 0; 1 is Q high in the even row (the BL-side nodes of
* the pair high)
.ic v(xio.q0)=0 v(xio.qb0)={vdd} v(xio.q1)={vdd} v(xio.qb1)=0
+ v(xio.q6)=0 v(xio.qb6)={vdd} v(xio.q7)={vdd} v(xio.qb7)=0
+ v(xio.q14)={vdd} v(xio.qb14)=0 v(xio.q15)=0 v(xio.qb15)={vdd}
.control
tran 0.1n 1820n
let vd = v(dl) - v(dlb)
meas tran vr find v(vdd) at=1000n
meas tran q0 find v(q) at=170n
meas tran b3 find v(q) at=625n
meas tran a3 find v(q) at=770n
meas tran b4 find v(q) at=825n
meas tran a4 find v(q) at=970n
meas tran b7 find v(q) at=1425n
meas tran a7 find v(q) at=1570n
meas tran b8 find v(q) at=1625n
meas tran a8 find v(q) at=1770n
meas tran s3 find vd at=627n
meas tran s4 find vd at=827n
meas tran s7 find vd at=1427n
meas tran s8 find vd at=1627n
meas tran c0 find v(xio.q0) at=1310n
meas tran c1 find v(xio.qb1) at=1310n
meas tran c14 find v(xio.q14) at=1410n
meas tran c15 find v(xio.qb15) at=1410n
let hi = 0.9 * vr
let lo = 0.1 * vr
let w3 = (a3 gt hi) and (b3 lt lo)
let w4 = (a4 lt lo) and (b4 gt hi)
let w7 = (a7 gt hi) and (b7 lt lo)
let w8 = (a8 lt lo) and (b8 gt hi)
let words_ok = w3 + w4 + w7 + w8
let x3 = abs(s3)
let x4 = abs(s4)
let x7 = abs(s7)
let x8 = abs(s8)
let m34 = x3 * (x3 le x4) + x4 * (x3 gt x4)
let m78 = x7 * (x7 le x8) + x8 * (x7 gt x8)
let split_min_mv = 1000 * (m34 * (m34 le m78) + m78 * (m34 gt m78))
let q_before_mv = 1000 * q0
let pair0_after_mv = 1000 * (c0 * (c0 ge c1) + c1 * (c0 lt c1))
let pair7_after_mv = 1000 * (c14 * (c14 le c15) + c15 * (c14 gt c15))
print words_ok split_min_mv q_before_mv pair0_after_mv pair7_after_mv
.endc
.end
