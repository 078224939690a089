* standby: macro standby current in coupling mode, clock stopped, wordlines low, bitlines precharged
* One word of every pair written (8 words, every word group; every cell
* starts at the complement of its write, so that every write flips its
* cells; the cells never written start alike on both rows of their pair, so
* every pair holds one value and no link carries a fight current) and one
* read, then CE low and the clock stopped low for 1 us. The current of each block (array, decoder and
* timing chain, control, slices) is averaged over the last 200 ns; their sum
* is i_standby_ua. The launch flip-flops' supply is not counted (the March C-
* controller is not part of this bench).
.param vdd=1.26 vddn=1.98
.include macro.spice
.include stim/standby.spice
XB SVDD SCLK SCE SWE SCL SA5 SA4 SA3 SA2 SA1 SA0 SD3 SD2 SD1 SD0 CLK Q3 Q2 Q1 Q0 SRSTB eggtwin_bench_io
.save v(clk) v(q0) v(q1) v(q2) v(q3) i(v.xb.vma) i(v.xb.vmd) i(v.xb.vmc) i(v.xb.vms)
* uic: the transient starts from the .ic values with every other node at 0 V,
* as the rails are at t = 0 (they ramp up in the first 4 ns), with no operating
* point: that point, with the rails at 0 V, took about 50 s of gmin stepping
* a run and moves no figure (access_normal at tt: 1.9356 ns either way).
.tran 10n {tstop} uic
.control
run
let tail = t_tail_to - 200e-9
meas tran i_array avg i(v.xb.vma) from=$&tail to=$&t_tail_to
meas tran i_decoder avg i(v.xb.vmd) from=$&tail to=$&t_tail_to
meas tran i_control avg i(v.xb.vmc) from=$&tail to=$&t_tail_to
meas tran i_slices avg i(v.xb.vms) from=$&tail to=$&t_tail_to
let i_array_ua = i_array * 1e6
let i_decoder_ua = i_decoder * 1e6
let i_control_ua = i_control * 1e6
let i_slices_ua = i_slices * 1e6
let i_standby_ua = i_array_ua + i_decoder_ua + i_control_ua + i_slices_ua
print i_standby_ua i_array_ua i_decoder_ua i_control_ua i_slices_ua
wrdata words.txt v(clk) v(q0) v(q1) v(q2) v(q3)
.endc
.end
