* standby: macro standby current in coupling mode, clock stopped, wordlines low, bitlines precharged
* One word of every pair written (8 words, every word group; every cell
* starts at the complement of its write, so that every write flips its
* cells; the cells never written start alike on both rows of their pair, so
* every pair holds one value and no link carries a fight current) and one
* read, then CE low and the clock stopped low for 256 us (the tail). The
* launch flip-flops' supply is not counted (the March C- controller is not
* part of this bench).
*
* Why 256 us: once the clock stops, nodes that no device holds settle through
* leakage alone. The inner node N1 of every wordline segment driver
* (eggtwin_wldrv, between its two series pull-ups, both off in standby; 64
* segments and the dummy's 15) is left part-charged by the last cycles and
* climbs to where the two pull-ups' leakage balances: at ff, 70 C from 0.89 V
* 16 us after the stop to 1.186 V by 50 us, and the decoder's current with it
* from 1.9 to 3.1 nA; at ss, 0 C it climbs for milliseconds (0.72 V at 1 us,
* 1.12 V at 4 ms) with no visible effect on the current. The inner nodes of
* the off NMOS stacks (the write drivers' N1, the predecoder's NAND stacks,
* left below ground by the last edges) and the sense amplifiers' tail T
* settle about as 1/t. Each block's current (array, decoder and timing chain,
* control, slices) is averaged over two windows of the tail, its second
* quarter and its second half; the second is the figure (i_*_ua, their sum
* i_standby_ua); for a current that decays as 1/t the change between them
* (each window twice the one before) equals what the figure's window still
* holds above the settled current (a faster decay leaves less). d_*_na is
* that change, slope_*_na_us the same per microsecond between the windows'
* midpoints, settle_pct the largest block's change as a share of the total
* (the row standby_settled, at most 2 %). At ff, 70 C a tail of 64 us leaves
* the decoder moving by 6.7 % of the total, 128 us by 1.95 %, 256 us by
* 0.12 %: 256 us is the shorter doubling with margin. The time step is
* limited to a 64th of the tail and grows with it, so the tail costs 86 to
* 108 of the run's 830 to 870 time steps (a 2 ms tail at ff, 70 C, step
* limit 31 us, cut its step again and again and ran past 8 minutes).
*
* xmu=0.4 (damped trapezoidal integration): under the plain trapezoidal
* rule the run rang from step to step once the clock stopped (about 90 uA
* either way in the control block's supply at ff, 0 C, on the kit flip-flops'
* inner nodes, which carry no junction area), and the average of that
* ringing over the window passed for the control block's current (4.9 nA at
* 0 C, -0.5 nA at 27 C on the 1 us tail of the bench before; about 0.4 nA
* once damped). Gear integration damps it as well, at 1.5 times the run's
* time.
.param vdd=1.26 vddn=1.98
.options xmu=0.4
.include macro.spice
.include stim/standby.spice
* the time step limit, a 64th of the tail
.param tmax={(t_tail_to - t_tail_from) / 64}
XB SVDD SCLK SCE SWE SCL SA5 SA4 SA3 SA2 SA1 SA0 SD3 SD2 SD1 SD0 CLK Q3 Q2 Q1 Q0 SRSTB eggtwin_bench_io
.save v(clk) v(q0) v(q1) v(q2) v(q3) i(v.xb.vma) i(v.xb.vmd) i(v.xb.vmc) i(v.xb.vms)
* uic: the transient starts from the .ic values with every other node at 0 V,
* as the rails are at t = 0 (they ramp up in the first 4 ns), with no operating
* point: that point, with the rails at 0 V, took about 50 s of gmin stepping
* a run and moves no figure (access_normal at tt: 1.9356 ns either way).
.tran 10n {tstop} 0 {tmax} uic
.control
run
let tail = t_tail_to - t_tail_from
let w_from = t_tail_from + tail / 4
let w_mid = t_tail_from + tail / 2
let w_gap = 3 * tail / 8
meas tran i_array_early avg i(v.xb.vma) from=$&w_from to=$&w_mid
meas tran i_decoder_early avg i(v.xb.vmd) from=$&w_from to=$&w_mid
meas tran i_control_early avg i(v.xb.vmc) from=$&w_from to=$&w_mid
meas tran i_slices_early avg i(v.xb.vms) from=$&w_from to=$&w_mid
meas tran i_array avg i(v.xb.vma) from=$&w_mid to=$&t_tail_to
meas tran i_decoder avg i(v.xb.vmd) from=$&w_mid to=$&t_tail_to
meas tran i_control avg i(v.xb.vmc) from=$&w_mid to=$&t_tail_to
meas tran i_slices avg i(v.xb.vms) from=$&w_mid to=$&t_tail_to
let i_array_ua = i_array * 1e6
let i_decoder_ua = i_decoder * 1e6
let i_control_ua = i_control * 1e6
let i_slices_ua = i_slices * 1e6
let i_standby_ua = i_array_ua + i_decoder_ua + i_control_ua + i_slices_ua
let d_array_na = (i_array - i_array_early) * 1e9
let d_decoder_na = (i_decoder - i_decoder_early) * 1e9
let d_control_na = (i_control - i_control_early) * 1e9
let d_slices_na = (i_slices - i_slices_early) * 1e9
let slope_array_na_us = d_array_na / (w_gap * 1e6)
let slope_decoder_na_us = d_decoder_na / (w_gap * 1e6)
let slope_control_na_us = d_control_na / (w_gap * 1e6)
let slope_slices_na_us = d_slices_na / (w_gap * 1e6)
let d_worst_na = max(max(abs(d_array_na), abs(d_decoder_na)), max(abs(d_control_na), abs(d_slices_na)))
let settle_pct = 100 * d_worst_na / (i_standby_ua * 1e3)
let tail_us = tail * 1e6
print i_standby_ua i_array_ua i_decoder_ua i_control_ua i_slices_ua
print d_array_na d_decoder_na d_control_na d_slices_na
print slope_array_na_us slope_decoder_na_us slope_control_na_us slope_slices_na_us
print settle_pct tail_us
wrdata words.txt v(clk) v(q0) v(q1) v(q2) v(q3)
.endc
.end
