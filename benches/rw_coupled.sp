* rw_coupled: coupling mode at 5 MHz (1.14 V, and the corner's own vdd at tt and ff_hot), 16 words written and read back, on the whole macro
* The two word groups of each pair written back to back with opposite data,
* successive pairs in one word group with opposite data (so that a write that
* also hit the previous pair's word would be seen), then every written word
* read at the end, in an order that alternates 0101 and 1010 (every read
* changes every output). Every pair, every word group. Every cell starts at
* the complement of its first write, so that every write flips its cells (0
* over 1 as well as 1 over 0). Pair 1 is written with A2 = 1 and read with
* A2 = 0, pair 5 the reverse: A2 is no part of a coupling-mode address.
* Inputs from kit flip-flops launched at CLK rise; each Q loaded by a kit
* flip-flop's D and 10 fF. scripts/words.py counts the words read back
* correctly from the waves written below, and scripts/segments.py judges the
* wordline segments, SAE, PREB and CSEL of every cycle.
* Simulated: 33 cycles of 200 ns and the lead-in, 6.7 us: one idle cycle (the
* macro's first clock edge captures the launch flip-flops' reset state, then
* a whole cycle with CE low follows the power-up), the 16 writes and the 16
* reads that the rows count; the run ends with the last read's cycle (no
* closing idle cycle: its words are sampled at 0.95 of their cycle).
.param vdd=1.2 vddn=1.8
.include macro.spice
.include stim/rw_coupled.spice
XB SVDD SCLK SCE SWE SCL SA5 SA4 SA3 SA2 SA1 SA0 SD3 SD2 SD1 SD0 CLK Q3 Q2 Q1 Q0 SRSTB eggtwin_bench_io
.save v(clk) v(xb.xdut.preb) v(xb.xdut.sae) v(xb.xdut.wen) v(xb.xdut.csel0) v(xb.xdut.csel1) v(xb.xdut.csel2) v(xb.xdut.csel3) v(q0) v(q1) v(q2) v(q3) v(xb.xdut.wl0_0) v(xb.xdut.wl0_1) v(xb.xdut.wl0_2) v(xb.xdut.wl0_3) v(xb.xdut.wl1_0) v(xb.xdut.wl1_1) v(xb.xdut.wl1_2) v(xb.xdut.wl1_3) v(xb.xdut.wl2_0) v(xb.xdut.wl2_1) v(xb.xdut.wl2_2) v(xb.xdut.wl2_3) v(xb.xdut.wl3_0) v(xb.xdut.wl3_1) v(xb.xdut.wl3_2) v(xb.xdut.wl3_3) v(xb.xdut.wl4_0) v(xb.xdut.wl4_1) v(xb.xdut.wl4_2) v(xb.xdut.wl4_3) v(xb.xdut.wl5_0) v(xb.xdut.wl5_1) v(xb.xdut.wl5_2) v(xb.xdut.wl5_3) v(xb.xdut.wl6_0) v(xb.xdut.wl6_1) v(xb.xdut.wl6_2) v(xb.xdut.wl6_3) v(xb.xdut.wl7_0) v(xb.xdut.wl7_1) v(xb.xdut.wl7_2) v(xb.xdut.wl7_3) v(xb.xdut.wl8_0) v(xb.xdut.wl8_1) v(xb.xdut.wl8_2) v(xb.xdut.wl8_3) v(xb.xdut.wl9_0) v(xb.xdut.wl9_1) v(xb.xdut.wl9_2) v(xb.xdut.wl9_3) v(xb.xdut.wl10_0) v(xb.xdut.wl10_1) v(xb.xdut.wl10_2) v(xb.xdut.wl10_3) v(xb.xdut.wl11_0) v(xb.xdut.wl11_1) v(xb.xdut.wl11_2) v(xb.xdut.wl11_3) v(xb.xdut.wl12_0) v(xb.xdut.wl12_1) v(xb.xdut.wl12_2) v(xb.xdut.wl12_3) v(xb.xdut.wl13_0) v(xb.xdut.wl13_1) v(xb.xdut.wl13_2) v(xb.xdut.wl13_3) v(xb.xdut.wl14_0) v(xb.xdut.wl14_1) v(xb.xdut.wl14_2) v(xb.xdut.wl14_3) v(xb.xdut.wl15_0) v(xb.xdut.wl15_1) v(xb.xdut.wl15_2) v(xb.xdut.wl15_3)
* uic: the transient starts from the .ic values with every other node at 0 V,
* as the rails are at t = 0 (they ramp up in the first 4 ns), with no operating
* point: that point, with the rails at 0 V, took about 50 s of gmin stepping
* a run and moves no figure (access_normal at tt: 1.9356 ns either way).
* Step control: trtol=3. With ngspice's default (7), at sf_cold a 5 ns step
* over a word-group change drew a 0.74-rail pulse on an unaddressed segment
* (segments_isolated_coupled and select_quiet_coupled failed in CI); the same
* run at trtol=1, 2 and 3 gives 0.009, 0.007 and 0.006 of the rail and no
* select fault, at 743, 574 and 492 s against about 380 s (docs/failures.md,
* "A segment pulse that the time step made"). On the stimulus of 33 cycles,
* sf_cold, 1.14 V: the default gave 0.558 of the rail and 395 mV at a select
* change again (both rows failed; 387 s), trtol=3 0.0058 of the rail and
* 0.67 mV (523 s).
.options trtol=3
* Device bypass (ngspice skips a device's evaluation where its terminals moved
* less than the tolerances): rw_coupled at sf_cold, 1.14 V, on the tree of
* commit bece709, 16 of 16 words, no bad cycle, highest unaddressed segment
* 0.0059 of the rail, select 0.49 mV, in about 420 s a run against 523 s
* without it (signoff sim, outside CI).
.options bypass=1
.tran 10n {tstop} uic
.control
run
wrdata words.txt v(clk) v(q0) v(q1) v(q2) v(q3)
wrdata segments.txt v(clk) v(xb.xdut.preb) v(xb.xdut.sae) v(xb.xdut.wen) v(xb.xdut.csel0) v(xb.xdut.csel1) v(xb.xdut.csel2) v(xb.xdut.csel3) v(q0) v(q1) v(q2) v(q3) v(xb.xdut.wl0_0) v(xb.xdut.wl0_1) v(xb.xdut.wl0_2) v(xb.xdut.wl0_3) v(xb.xdut.wl1_0) v(xb.xdut.wl1_1) v(xb.xdut.wl1_2) v(xb.xdut.wl1_3) v(xb.xdut.wl2_0) v(xb.xdut.wl2_1) v(xb.xdut.wl2_2) v(xb.xdut.wl2_3) v(xb.xdut.wl3_0) v(xb.xdut.wl3_1) v(xb.xdut.wl3_2) v(xb.xdut.wl3_3) v(xb.xdut.wl4_0) v(xb.xdut.wl4_1) v(xb.xdut.wl4_2) v(xb.xdut.wl4_3) v(xb.xdut.wl5_0) v(xb.xdut.wl5_1) v(xb.xdut.wl5_2) v(xb.xdut.wl5_3) v(xb.xdut.wl6_0) v(xb.xdut.wl6_1) v(xb.xdut.wl6_2) v(xb.xdut.wl6_3) v(xb.xdut.wl7_0) v(xb.xdut.wl7_1) v(xb.xdut.wl7_2) v(xb.xdut.wl7_3) v(xb.xdut.wl8_0) v(xb.xdut.wl8_1) v(xb.xdut.wl8_2) v(xb.xdut.wl8_3) v(xb.xdut.wl9_0) v(xb.xdut.wl9_1) v(xb.xdut.wl9_2) v(xb.xdut.wl9_3) v(xb.xdut.wl10_0) v(xb.xdut.wl10_1) v(xb.xdut.wl10_2) v(xb.xdut.wl10_3) v(xb.xdut.wl11_0) v(xb.xdut.wl11_1) v(xb.xdut.wl11_2) v(xb.xdut.wl11_3) v(xb.xdut.wl12_0) v(xb.xdut.wl12_1) v(xb.xdut.wl12_2) v(xb.xdut.wl12_3) v(xb.xdut.wl13_0) v(xb.xdut.wl13_1) v(xb.xdut.wl13_2) v(xb.xdut.wl13_3) v(xb.xdut.wl14_0) v(xb.xdut.wl14_1) v(xb.xdut.wl14_2) v(xb.xdut.wl14_3) v(xb.xdut.wl15_0) v(xb.xdut.wl15_1) v(xb.xdut.wl15_2) v(xb.xdut.wl15_3)
.endc
.end
