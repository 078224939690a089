* model block bench of Eggtwin at one corner: "standby", the leakage of the
* blocks as the macro holds them in standby. scripts/model_params.py reads
* the file written below.
*
* The macro's blocks in standby at the corner's rail vdd, as
* the standby bench holds the macro (coupling mode, CLK stopped low, CE low,
* wordlines low, bitlines and data lines precharged), each group on its own
* supply so that the extractor can count the instances: the periphery
* (eggtwin_ctrl, eggtwin_predec, eggtwin_wlsel, eggtwin_delay: one each),
* an addressed wordline segment (eggtwin_wldrv from RWLB0 and WSELB0: 64 in
* the macro), the dummy segment's first driver (RWLB low: 1) and one of its
* other fifteen (RWLB high: 15), a column (eggtwin_col, every pair holding 1
* in agreement: 16 in the macro, the drawn column counted as one of them)
* and on its data lines a slice's eggtwin_wdrv and eggtwin_sense (4 in the
* macro). Inputs through 1 kohm from the rail or ground. The pairs start
* from their word (.ic); nothing moves, and the currents are taken after
* 1 us (each supply's current, A, drawn from the rail as a negative number).
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/eggtwin_col.spice
.include $ROOT/netlist/eggtwin_replica.spice
VP VP 0 {vdd}
VWA VWA 0 {vdd}
VWD0 VWD0 0 {vdd}
VWDN VWDN 0 {vdd}
VCO VCO 0 {vdd}
VSL VSL 0 {vdd}
RPCLK 0 PCLK 1k
RPCE 0 PCE 1k
RPWE 0 PWE 1k
RPCL VP PCL 1k
RPA5 0 PA5 1k
RPA4 0 PA4 1k
RPA3 0 PA3 1k
RPA2 0 PA2 1k
RPA1 0 PA1 1k
RPA0 0 PA0 1k
RPD3 0 PD3 1k
RPD2 0 PD2 1k
RPD1 0 PD1 1k
RPD0 0 PD0 1k
XPCTL PCLK PCE PWE PCL PA5 PA4 PA3 PA2 PA1 PA0 PD3 PD2 PD1 PD0 PWLD PCHN YRA5 YRA4 YRA3 YRA2 YRA1 YRA0 YRWE YRD3 YRD2 YRD1 YRD0 YCLI YWLEN YWEN YPREB YSAE YRDQB VP 0 eggtwin_ctrl
XPPRE YRA5 YRA4 YRA3 YRA2 YCLI YRWE YRWLB0 YRWLB1 YRWLB2 YRWLB3 YRWLB4 YRWLB5 YRWLB6 YRWLB7 YRWLB8 YRWLB9 YRWLB10 YRWLB11 YRWLB12 YRWLB13 YRWLB14 YRWLB15 VP 0 eggtwin_predec
XPSEL YRA1 YRA0 YWLEN YWSELB0 YWSELB1 YWSELB2 YWSELB3 YDSELB YCSEL0 YCSEL1 YCSEL2 YCSEL3 YCSELB0 YCSELB1 YCSELB2 YCSELB3 PCHN VP 0 eggtwin_wlsel
* the replica bitline (its row low in standby) and the chain, on VP: one each
XPRPL 0 PCL YPREB PRBL VP 0 eggtwin_replica
XPDLY PRBL PCHN VP 0 eggtwin_delay
XPWA YRWLB0 YWSELB0 PWL0 VWA 0 eggtwin_wldrv
XPWD0 0 YDSELB PWLD VWD0 0 eggtwin_wldrv
XPWDN VWDN YDSELB PWLDN VWDN 0 eggtwin_wldrv
XS0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 PCL YPREB YCSEL0 YCSELB0 SDL SDLB VCO 0 eggtwin_col
XSWD SDL SDLB PD0 YWEN VSL 0 eggtwin_wdrv
XSSA SDL SDLB YSAE YPREB SQ VSL 0 eggtwin_sense
.ic v(xs0.q0)={vdd} v(xs0.qb0)=0 v(xs0.q1)=0 v(xs0.qb1)={vdd} v(xs0.q2)={vdd} v(xs0.qb2)=0 v(xs0.q3)=0
+ v(xs0.qb3)={vdd} v(xs0.q4)={vdd} v(xs0.qb4)=0 v(xs0.q5)=0 v(xs0.qb5)={vdd} v(xs0.q6)={vdd} v(xs0.qb6)=0
+ v(xs0.q7)=0 v(xs0.qb7)={vdd} v(xs0.q8)={vdd} v(xs0.qb8)=0 v(xs0.q9)=0 v(xs0.qb9)={vdd} v(xs0.q10)={vdd}
+ v(xs0.qb10)=0 v(xs0.q11)=0 v(xs0.qb11)={vdd} v(xs0.q12)={vdd} v(xs0.qb12)=0 v(xs0.q13)=0 v(xs0.qb13)={vdd}
+ v(xs0.q14)={vdd} v(xs0.qb14)=0 v(xs0.q15)=0 v(xs0.qb15)={vdd}
.save i(vp) i(vwa) i(vwd0) i(vwdn) i(vco) i(vsl) v(xs0.q14) v(xs0.qb14)
.control
* damped trapezoidal integration, as benches/standby.sp: with the plain rule
* the control's kit flip-flops rang from step to step and the figure at 990 ns
* read +1.49 uA at tt (the supply taking current back); damped, -1.75 nA
option xmu=0.4
tran 10n 1u
meas tran ip find i(vp) at=990n
meas tran iwa find i(vwa) at=990n
meas tran iwd0 find i(vwd0) at=990n
meas tran iwdn find i(vwdn) at=990n
meas tran ico find i(vco) at=990n
meas tran isl find i(vsl) at=990n
meas tran vq find v(xs0.q14) at=990n
meas tran vqb find v(xs0.qb14) at=990n
print ip iwa iwd0 iwdn ico isl vq vqb > standby.txt
.endc
.end
