* rw_normal: normal mode at vddn and 20 MHz, 16 words written and read back, on the whole macro
* One word in every row, rows 2k and 2k+1 in one word group with opposite
* data (so that a write that also reached the previous row would be seen),
* every word group four times; every word read at the end, in an order that
* alternates 0110 and 1001 (every read changes every output). Every cell
* starts at the complement of its first write, so that every write flips its
* cells (0 over 1 as well as 1 over 0). Inputs from kit flip-flops launched at CLK rise;
* each Q loaded by a kit flip-flop's D and 10 fF. scripts/words.py counts the
* words read back correctly from the waves written below, and scripts/segments.py
* judges the wordline segments, SAE, PREB and CSEL of every cycle.
* Simulated: 33 cycles of 50 ns and the lead-in, 1.69 us: one idle cycle,
* the 16 writes and the 16 reads, as benches/rw_coupled.sp.
.param vdd=1.2 vddn=1.8
.include macro.spice
.include stim/rw_normal.spice
XB SVDD SCLK SCE SWE SCL SA5 SA4 SA3 SA2 SA1 SA0 SD3 SD2 SD1 SD0 CLK Q3 Q2 Q1 Q0 SRSTB eggtwin_bench_io
.save v(clk) v(xb.xdut.preb) v(xb.xdut.sae) v(xb.xdut.wen) v(xb.xdut.csel0) v(xb.xdut.csel1) v(xb.xdut.csel2) v(xb.xdut.csel3) v(q0) v(q1) v(q2) v(q3) v(xb.xdut.wl0_0) v(xb.xdut.wl0_1) v(xb.xdut.wl0_2) v(xb.xdut.wl0_3) v(xb.xdut.wl1_0) v(xb.xdut.wl1_1) v(xb.xdut.wl1_2) v(xb.xdut.wl1_3) v(xb.xdut.wl2_0) v(xb.xdut.wl2_1) v(xb.xdut.wl2_2) v(xb.xdut.wl2_3) v(xb.xdut.wl3_0) v(xb.xdut.wl3_1) v(xb.xdut.wl3_2) v(xb.xdut.wl3_3) v(xb.xdut.wl4_0) v(xb.xdut.wl4_1) v(xb.xdut.wl4_2) v(xb.xdut.wl4_3) v(xb.xdut.wl5_0) v(xb.xdut.wl5_1) v(xb.xdut.wl5_2) v(xb.xdut.wl5_3) v(xb.xdut.wl6_0) v(xb.xdut.wl6_1) v(xb.xdut.wl6_2) v(xb.xdut.wl6_3) v(xb.xdut.wl7_0) v(xb.xdut.wl7_1) v(xb.xdut.wl7_2) v(xb.xdut.wl7_3) v(xb.xdut.wl8_0) v(xb.xdut.wl8_1) v(xb.xdut.wl8_2) v(xb.xdut.wl8_3) v(xb.xdut.wl9_0) v(xb.xdut.wl9_1) v(xb.xdut.wl9_2) v(xb.xdut.wl9_3) v(xb.xdut.wl10_0) v(xb.xdut.wl10_1) v(xb.xdut.wl10_2) v(xb.xdut.wl10_3) v(xb.xdut.wl11_0) v(xb.xdut.wl11_1) v(xb.xdut.wl11_2) v(xb.xdut.wl11_3) v(xb.xdut.wl12_0) v(xb.xdut.wl12_1) v(xb.xdut.wl12_2) v(xb.xdut.wl12_3) v(xb.xdut.wl13_0) v(xb.xdut.wl13_1) v(xb.xdut.wl13_2) v(xb.xdut.wl13_3) v(xb.xdut.wl14_0) v(xb.xdut.wl14_1) v(xb.xdut.wl14_2) v(xb.xdut.wl14_3) v(xb.xdut.wl15_0) v(xb.xdut.wl15_1) v(xb.xdut.wl15_2) v(xb.xdut.wl15_3)
* uic: the transient starts from the .ic values with every other node at 0 V,
* as the rails are at t = 0 (they ramp up in the first 4 ns), with no operating
* point: that point, with the rails at 0 V, took about 50 s of gmin stepping
* a run and moves no figure (access_normal at tt: 1.9356 ns either way).
* Device bypass, as rw_coupled (about a fifth of the run's time; the figures
* are words read and segment levels).
.options bypass=1
* Step control: trtol=1, as the access decks. At ngspice's default, CI on a
* clean clone of commit 6a9bd7a read 14 of 16 words at sf_cold (addresses 27
* and 41, the three schematic slices): with SAE placed on a split of about
* 150 mV the steps were too coarse for the race between the replica row and
* the addressed segment (docs/failures.md, "A read resolved wrong on too
* coarse a time step"); the same run folder at trtol=3 reads 16 of 16 (343 s,
* outside CI), and trtol=1 is the access decks' setting.
.options trtol=1
.tran 10n {tstop} uic
.control
run
wrdata words.txt v(clk) v(q0) v(q1) v(q2) v(q3)
wrdata segments.txt v(clk) v(xb.xdut.preb) v(xb.xdut.sae) v(xb.xdut.wen) v(xb.xdut.csel0) v(xb.xdut.csel1) v(xb.xdut.csel2) v(xb.xdut.csel3) v(q0) v(q1) v(q2) v(q3) v(xb.xdut.wl0_0) v(xb.xdut.wl0_1) v(xb.xdut.wl0_2) v(xb.xdut.wl0_3) v(xb.xdut.wl1_0) v(xb.xdut.wl1_1) v(xb.xdut.wl1_2) v(xb.xdut.wl1_3) v(xb.xdut.wl2_0) v(xb.xdut.wl2_1) v(xb.xdut.wl2_2) v(xb.xdut.wl2_3) v(xb.xdut.wl3_0) v(xb.xdut.wl3_1) v(xb.xdut.wl3_2) v(xb.xdut.wl3_3) v(xb.xdut.wl4_0) v(xb.xdut.wl4_1) v(xb.xdut.wl4_2) v(xb.xdut.wl4_3) v(xb.xdut.wl5_0) v(xb.xdut.wl5_1) v(xb.xdut.wl5_2) v(xb.xdut.wl5_3) v(xb.xdut.wl6_0) v(xb.xdut.wl6_1) v(xb.xdut.wl6_2) v(xb.xdut.wl6_3) v(xb.xdut.wl7_0) v(xb.xdut.wl7_1) v(xb.xdut.wl7_2) v(xb.xdut.wl7_3) v(xb.xdut.wl8_0) v(xb.xdut.wl8_1) v(xb.xdut.wl8_2) v(xb.xdut.wl8_3) v(xb.xdut.wl9_0) v(xb.xdut.wl9_1) v(xb.xdut.wl9_2) v(xb.xdut.wl9_3) v(xb.xdut.wl10_0) v(xb.xdut.wl10_1) v(xb.xdut.wl10_2) v(xb.xdut.wl10_3) v(xb.xdut.wl11_0) v(xb.xdut.wl11_1) v(xb.xdut.wl11_2) v(xb.xdut.wl11_3) v(xb.xdut.wl12_0) v(xb.xdut.wl12_1) v(xb.xdut.wl12_2) v(xb.xdut.wl12_3) v(xb.xdut.wl13_0) v(xb.xdut.wl13_1) v(xb.xdut.wl13_2) v(xb.xdut.wl13_3) v(xb.xdut.wl14_0) v(xb.xdut.wl14_1) v(xb.xdut.wl14_2) v(xb.xdut.wl14_3) v(xb.xdut.wl15_0) v(xb.xdut.wl15_1) v(xb.xdut.wl15_2) v(xb.xdut.wl15_3)
.endc
.end
