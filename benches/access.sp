* access: coupling-mode read access, clock edge to valid output, 5 MHz
* Two words written with 1111 and 0000; the first read, then the second, whose
* every Q bit falls. scripts/access.py times the second read from CLK at 50%
* to the last Q bit within 10% of its rail (t_access_ns), and says whether
* the word was read correctly (read_ok). Beside them, split_mv: the least
* data-line split of the four slices (DLB - DL, the word is 0000) when SAE
* crosses half the rail in the timed read. Inputs from kit flip-flops launched
* at CLK rise; each Q loaded by a kit flip-flop's D and 10 fF.
.param vdd=1.14 vddn=1.62
.csparam rail={vdd}
.include macro.spice
.include stim/access.spice
XB SVDD SCLK SCE SWE SCL SA5 SA4 SA3 SA2 SA1 SA0 SD3 SD2 SD1 SD0 CLK Q3 Q2 Q1 Q0 SRSTB eggtwin_bench_io
.save v(clk) v(q0) v(q1) v(q2) v(q3) v(xb.xdut.sae) v(xb.xdut.dl0) v(xb.xdut.dlb0) v(xb.xdut.dl1) v(xb.xdut.dlb1) v(xb.xdut.dl2) v(xb.xdut.dlb2) v(xb.xdut.dl3) v(xb.xdut.dlb3)
.tran 10n {tstop}
.control
run
wrdata access.txt v(clk) v(q0) v(q1) v(q2) v(q3)
let half = rail / 2
meas tran t_sae when v(xb.xdut.sae)=$&half rise=2
let d0 = v(xb.xdut.dlb0) - v(xb.xdut.dl0)
meas tran split0 find d0 at=$&t_sae
let d1 = v(xb.xdut.dlb1) - v(xb.xdut.dl1)
meas tran split1 find d1 at=$&t_sae
let d2 = v(xb.xdut.dlb2) - v(xb.xdut.dl2)
meas tran split2 find d2 at=$&t_sae
let d3 = v(xb.xdut.dlb3) - v(xb.xdut.dl3)
meas tran split3 find d3 at=$&t_sae
let split_mv = split0
if split1 < split_mv
  let split_mv = split1
end
if split2 < split_mv
  let split_mv = split2
end
if split3 < split_mv
  let split_mv = split3
end
let split_mv = split_mv * 1e3
print split_mv
.endc
.end
