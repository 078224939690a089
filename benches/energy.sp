* energy: read energy per access, coupling mode, 5 MHz, from the macro's supply charge
* Two words of word group 0 written (pair 7's and pair 0's: the reads go
* through the drawn column), then eight reads alternating between them (every
* Q bit toggles at every read). Every cell starts at the complement of its
* first write. The charge drawn by all four blocks over the eight read cycles,
* less their leakage over the same time (taken with the clock stopped at the
* end), times the rail, over eight: e_read_pj, and each block's share. The
* clock, registers and control of each read cycle are counted. Inputs from
* kit flip-flops launched at CLK rise (their own supply is not counted); each
* Q loaded by a kit flip-flop's D and 10 fF.
* Simulated: 13 cycles of 200 ns (two idle, two writes, eight reads, one
* idle) and the lead-in, then 400 ns with the clock stopped, 3.1 us. Not
* shorter: the blocks' supply currents swing both ways through a cycle (over
* two reads at tt the integral of |i| is 4 to 15 times the net charge of a
* block), so the charge per read is a small difference that the eight-read
* average steadies; with three reads, two counted, the same measure gave
* 2.111 pJ at tt, 1.2 V against 1.877 pJ (docs/failures.md, "Read energy
* from a short window"). Run at every corner at its own rail (rows
* read_energy_pj and read_energy_all).
.param vdd=1.2 vddn=1.8
.csparam rail={vdd}
.include macro.spice
.include stim/energy.spice
XB SVDD SCLK SCE SWE SCL SA5 SA4 SA3 SA2 SA1 SA0 SD3 SD2 SD1 SD0 CLK Q3 Q2 Q1 Q0 SRSTB eggtwin_bench_io
.save v(clk) v(q0) v(q1) v(q2) v(q3) i(v.xb.vma) i(v.xb.vmd) i(v.xb.vmc) i(v.xb.vms)
* uic: the transient starts from the .ic values with every other node at 0 V,
* as the rails are at t = 0 (they ramp up in the first 4 ns), with no operating
* point: that point, with the rails at 0 V, took about 50 s of gmin stepping
* a run and moves no figure (access_normal at tt: 1.9356 ns either way).
* Step control: trtol=1, as the access bench. With ngspice's default the
* steps grew to about 0.5 ns through a read and the replica row and the
* addressed segment, 50 ps apart, fell into one step: four of the eight
* reads came out wrong at tt (docs/failures.md, "A read resolved wrong on too
* coarse a time step"); at trtol=1 all eight are right and the energy is
* 1.953 pJ at tt, 1.2 V and 2.445 pJ at ff_hot, 1.26 V (commit c3b23c1).
.options trtol=1
.tran 10n {tstop} uic
.control
run
let span = t_read_end - t_read_first
let tail = t_tail_to - 200e-9
meas tran q_array integ i(v.xb.vma) from=$&t_read_first to=$&t_read_end
meas tran q_decoder integ i(v.xb.vmd) from=$&t_read_first to=$&t_read_end
meas tran q_control integ i(v.xb.vmc) from=$&t_read_first to=$&t_read_end
meas tran q_slices integ i(v.xb.vms) from=$&t_read_first to=$&t_read_end
meas tran l_array avg i(v.xb.vma) from=$&tail to=$&t_tail_to
meas tran l_decoder avg i(v.xb.vmd) from=$&tail to=$&t_tail_to
meas tran l_control avg i(v.xb.vmc) from=$&tail to=$&t_tail_to
meas tran l_slices avg i(v.xb.vms) from=$&tail to=$&t_tail_to
let e_array_pj = (q_array - l_array * span) * rail / n_reads * 1e12
let e_decoder_pj = (q_decoder - l_decoder * span) * rail / n_reads * 1e12
let e_control_pj = (q_control - l_control * span) * rail / n_reads * 1e12
let e_slices_pj = (q_slices - l_slices * span) * rail / n_reads * 1e12
let e_read_pj = e_array_pj + e_decoder_pj + e_control_pj + e_slices_pj
print e_read_pj e_array_pj e_decoder_pj e_control_pj e_slices_pj
wrdata words.txt v(clk) v(q0) v(q1) v(q2) v(q3)
.endc
.end
