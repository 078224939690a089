* sa_offset: input offset of the sense amplifier with its real data-line loads, with mismatch
* Slice 0 as in the macro: the critical column eggtwin_colio (16 cells,
* precharge, mux leg, write driver, sense amplifier; its own wiring comes
* with it where it is drawn, as in the macro), the estimated wire loads of
* the data lines (5 fF each, as eggtwin_core), and the three other mux legs
* of the slice, off, their bitlines at the rail (precharged and floating
* there in the array). Coupling
* mode (CL high) at vdd. Controls come from kit buffers on the rail, fed by
* sources with 0.2 ns edges; the write driver is off (WEN low).
*
* One read with a held split: PREB rises at 0.2 ns (the operating point is
* the precharged state, so the run starts just before the access); the
* wordline pulse, from 0.7 ns to 1.9 ns at a level wlamp x vdd (a source
* behind 200 ohm, 0.2 ns edges), lets the cell discharge one bitline and data
* line by an amount set by wlamp, and then stops; SAE rises at 2.6 ns, after
* the pulse has ended,
* on a split that no longer moves. So the split that the
* latch sees is the one at SAE (taken when SAE crosses half the rail), and
* what the latch kicks back into the data lines is in the result. Pair 0
* stores 0 (a read of row 0 pulls DL down, Q must read 0) and pair 1 stores 1
* (a read of row 2 pulls DLB down, Q must read 1). Q (held by its keeper) starts at
* the value opposite to the one read, so a read that leaves Q alone fails.
*
* For each polarity: first no wordline pulse (no split); if Q is right
* there, that value needs no split of its own, and its need is the other
* value's threshold seen from its side (minus the other's need).
* Otherwise a bisection on wlamp finds the lowest pulse that reads right
* 4.6 ns after SAE starts (a slow resolution is no error here;
* benches/access.sp times the read); the split at SAE for that pulse (DLB -
* DL when reading 0, DL - DLB when reading 1) is the split that value needs.
* The bisection stops when that split and the split of the highest pulse
* that read wrong lie within 1 mV, or after 8 steps (a pulse step of 1/256
* of the rail); only when no pulse of the bisection read right is the full
* pulse (wlamp = 1) run, which must read right.
* Transients a sample (7.3 ns each): one with no pulse for the value that
* the latch gives alone (and one more when that run leaves the other value
* to search as well), then at most 8 for the other value; 6 to 9 in all
* (ff_hot, 3 samples), against 10 to 11 with a full pulse before an 8-step
* bisection. The row takes 20 samples a corner (signoff/eggtwin.toml).
* Printed per sample (all in mV):
*   sa_need0_mv, sa_need1_mv  split needed to read 0 and to read 1
*                             (negative: read right against that split)
*   sa_offset_mv              the larger of the two: the input offset with
*                             its sign dropped (the split that reads both
*                             values)
* A sample that reads wrong even with the full pulse prints the split
* there plus 1000 mV, so that its row fails.
.param vdd=1.14
.param wlamp=1 sel=0
.csparam rail={vdd}
.include ../build/xschem/eggtwin_bitcell.spice
.include ../build/xschem/eggtwin_precharge.spice
.include ../build/xschem/eggtwin_muxleg.spice
.include ../build/xschem/eggtwin_wdrv.spice
.include ../build/xschem/eggtwin_sense.spice
.include ../netlist/eggtwin_colio.spice
VDD VDD 0 {vdd}
VCL SCL 0 {vdd}
VPREB SPREB 0 PWL(0 0 0.2n 0 0.4n {vdd})
VWEN SWEN 0 0
VD SD 0 0
VCS SCS 0 {vdd}
VCSB SCSB 0 0
VWL0 SWL0 0 PWL(0 0 0.7n 0 0.9n {wlamp*vdd*(1-sel)} 1.7n {wlamp*vdd*(1-sel)} 1.9n 0)
VWL2 SWL2 0 PWL(0 0 0.7n 0 0.9n {wlamp*vdd*sel} 1.7n {wlamp*vdd*sel} 1.9n 0)
VSAE SSAE 0 PWL(0 0 2.6n 0 2.8n {vdd})
XB1 SCL 0 0 VDD VDD CL sky130_fd_sc_hd__buf_4
XB2 SPREB 0 0 VDD VDD PREB sky130_fd_sc_hd__buf_8
XB3 SWEN 0 0 VDD VDD WEN sky130_fd_sc_hd__buf_2
XB4 SD 0 0 VDD VDD D sky130_fd_sc_hd__buf_2
XB5 SCS 0 0 VDD VDD CSEL sky130_fd_sc_hd__buf_2
XB6 SCSB 0 0 VDD VDD CSELB sky130_fd_sc_hd__buf_2
* the wordlines straight from their sources behind 200 ohm, so that the
* pulse level sets the split
RWL0 SWL0 WL0 200
RWL2 SWL2 WL2 200
XB9 SSAE 0 0 VDD VDD SAE sky130_fd_sc_hd__buf_4
XC WL0 0 WL2 0 0 0 0 0 0 0 0 0 0 0 0 0 CL PREB CSEL CSELB DL DLB D WEN SAE Q VDD VDD 0 eggtwin_colio
* the slice's three other mux legs, off (CSEL low, CSELB high)
XM1 VDD VDD DL DLB 0 VDD VDD 0 eggtwin_muxleg
XM2 VDD VDD DL DLB 0 VDD VDD 0 eggtwin_muxleg
XM3 VDD VDD DL DLB 0 VDD VDD 0 eggtwin_muxleg
* estimated wire loads of the data lines
CWDL DL 0 5f
CWDLB DLB 0 5f
* Q loaded as in the macro bench: a kit flip-flop's D and 10 fF
XQL 0 Q 0 0 VDD VDD QL sky130_fd_sc_hd__dfxtp_1
CQ Q 0 10f
* pair 0 stores 0 (BL-side nodes low), pair 1 stores 1; Q and its keeper
* starts opposite to the value read (sel = 0 reads a 0, sel = 1 reads a 1)
.ic v(xc.q0)=0 v(xc.qb0)={vdd} v(xc.q1)={vdd} v(xc.qb1)=0
.ic v(xc.q2)={vdd} v(xc.qb2)=0 v(xc.q3)=0 v(xc.qb3)={vdd}
.ic v(q)={vdd*(1-sel)} v(xc.xsa.qk)={vdd*sel}
.save v(sae) v(dl) v(dlb) v(q)
.control
* Loop state lives in the const plot; each transient's measures are read
* from its own plot ($pn), which is then destroyed.
setplot const
let half = rail / 2
let need0 = 0
let need1 = 0
let early0 = 0
let pol = 0
while pol < 2
  alterparam sel = $&pol
  let best = 0
  let early = 0
  * no pulse, no split: the value that the latch gives by its offset (the
  * same decision for both values, so when 0 was read with no pulse, 1 is
  * not, and that run is not made again)
  if early0 eq 0
    alterparam wlamp = 0
    reset
    tran 20p 7.3n
    meas tran qend find v(q) at=7.2n
    set pn = $curplot
    setplot const
    let qhi = {$pn}.qend gt half
    let early = qhi eq pol
    destroy $pn
  end
  if early eq 0
    * bisection on wlamp: the lowest pulse that reads right. It stops when
    * the splits at SAE of the lowest pulse that read right and the highest
    * that read wrong lie within 1 mV (the need is then known to 1 mV), or
    * after 8 steps (a pulse step of 1/256 of the rail)
    let lo = 0
    let hi = 1
    let slo = -1
    let shi = 1
    let found = 0
    let step = 0
    while step < 8
      let mid = (lo + hi) / 2
      alterparam wlamp = $&mid
      reset
      tran 20p 7.3n
      meas tran qend find v(q) at=7.2n
      meas tran tsae when v(sae)=$&half rise=1
      let sp = (1 - 2 * pol) * (v(dlb) - v(dl))
      meas tran splitv find sp at=$&tsae
      set pn = $curplot
      setplot const
      let qhi = {$pn}.qend gt half
      if qhi eq pol
        let hi = mid
        let best = {$pn}.splitv
        let shi = best
        let found = 1
      else
        let lo = mid
        let slo = {$pn}.splitv
      end
      destroy $pn
      let step = step + 1
      if found
        if shi - slo le 1e-3
          let step = 8
        end
      end
    end
    if found eq 0
      * no pulse up to 255/256 of the rail read right: the full pulse must (a
      * sample that cannot read even there fails its row)
      alterparam wlamp = 1
      reset
      tran 20p 7.3n
      meas tran qend find v(q) at=7.2n
      meas tran tsae when v(sae)=$&half rise=1
      let sp = (1 - 2 * pol) * (v(dlb) - v(dl))
      meas tran splitv find sp at=$&tsae
      set pn = $curplot
      setplot const
      let qhi = {$pn}.qend gt half
      let best = {$pn}.splitv + 1
      if qhi eq pol
        let best = best - 1
      end
      destroy $pn
    end
  end
  if pol eq 0
    let need0 = best
    let early0 = early
  else
    let need1 = best
    let early1 = early
  end
  let pol = pol + 1
end
* a value read right with no pulse needs no more than the other value's
* threshold from the far side: its need is minus the other's (the data
* lines are not exactly equal with no pulse, so 0 would hide the offset)
if early0
  let need0 = -need1
end
if early1
  let need1 = -need0
end
let sa_need0_mv = need0 * 1e3
let sa_need1_mv = need1 * 1e3
let sa_offset_mv = sa_need0_mv
if sa_need1_mv gt sa_offset_mv
  let sa_offset_mv = sa_need1_mv
end
print sa_need0_mv sa_need1_mv sa_offset_mv
.endc
.end
