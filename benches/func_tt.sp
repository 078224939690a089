* func_tt: the whole macro on transistors writes and reads back 16 words in normal mode at vddn and 16 in coupling mode at vdd
* Normal mode (CL = 0) at vddn: rw_normal's sequence, cycle for cycle
* (benches/rw_normal.sp): every row, every word group, odd rows 1111 and
* even rows 0000, rows 2k+1 and 2k+2 in one word group, the reads
* alternating; its last reads time address 60 (row 15, word group 0, the
* drawn column's far end) with every Q rising (CLK edge 33), then, after a
* write of 0000, falling (edge 35). So a run of rw_normal at tt would
* repeat this half, and the rows of rw_normal hold tt from this bench. The
* two rows of a pair are written in different word groups, so every pair
* holds one value when, with the clock stopped, CL rises and the rail moves
* to vdd. Coupling mode: every pair twice, every word group four times,
* each pair's two words complementary; the word that lies on a normal-mode
* word is written with its complement. 20 MHz. Every cell starts at the
* complement of its first write, so that every write flips its cells (0
* over 1 and 1 over 0); in each mode the reads alternate between
* complementary words, so that every read changes every output
* (benches/stimulus.py). Inputs from kit flip-flops launched at CLK rise;
* each Q loaded by a kit flip-flop's D and 10 fF. From the waves written
* below: scripts/words.py counts the reads that give the word written (33
* reads: 17 of 16 words in normal mode, 16 in coupling mode);
* scripts/access.py gives the least data-line split of the four slices at
* SAE over the two timed reads of 60 (split_mv, normal mode); and
* scripts/segments.py judges the wordline segments, SAE, PREB and CSEL of
* every cycle, each mode's figures apart (seg_normal_*, seg_coupled_*).
* Simulated: 69 cycles of 50 ns, the lead-in and the 60 ns mode change,
* 3.58 us: normal mode as rw_normal (one idle cycle, 16 writes, 16 reads,
* the write and read of 60 that give the falling read) and one idle cycle,
* so that the launch flip-flops hold CE low while the clock is stopped;
* coupling mode one idle cycle after the change, its 16 writes and 16
* reads; the run ends with the last read's cycle.
.param vdd=1.2 vddn=1.8
.include macro.spice
.include stim/func_tt.spice
XB SVDD SCLK SCE SWE SCL SA5 SA4 SA3 SA2 SA1 SA0 SD3 SD2 SD1 SD0 CLK Q3 Q2 Q1 Q0 SRSTB eggtwin_bench_io
.save v(clk) v(xb.xdut.preb) v(xb.xdut.sae) v(xb.xdut.wen) v(xb.xdut.csel0) v(xb.xdut.csel1) v(xb.xdut.csel2) v(xb.xdut.csel3) v(q0) v(q1) v(q2) v(q3) v(xb.xdut.dl0) v(xb.xdut.dlb0) v(xb.xdut.dl1) v(xb.xdut.dlb1) v(xb.xdut.dl2) v(xb.xdut.dlb2) v(xb.xdut.dl3) v(xb.xdut.dlb3) v(xb.xdut.wl0_0) v(xb.xdut.wl0_1) v(xb.xdut.wl0_2) v(xb.xdut.wl0_3) v(xb.xdut.wl1_0) v(xb.xdut.wl1_1) v(xb.xdut.wl1_2) v(xb.xdut.wl1_3) v(xb.xdut.wl2_0) v(xb.xdut.wl2_1) v(xb.xdut.wl2_2) v(xb.xdut.wl2_3) v(xb.xdut.wl3_0) v(xb.xdut.wl3_1) v(xb.xdut.wl3_2) v(xb.xdut.wl3_3) v(xb.xdut.wl4_0) v(xb.xdut.wl4_1) v(xb.xdut.wl4_2) v(xb.xdut.wl4_3) v(xb.xdut.wl5_0) v(xb.xdut.wl5_1) v(xb.xdut.wl5_2) v(xb.xdut.wl5_3) v(xb.xdut.wl6_0) v(xb.xdut.wl6_1) v(xb.xdut.wl6_2) v(xb.xdut.wl6_3) v(xb.xdut.wl7_0) v(xb.xdut.wl7_1) v(xb.xdut.wl7_2) v(xb.xdut.wl7_3) v(xb.xdut.wl8_0) v(xb.xdut.wl8_1) v(xb.xdut.wl8_2) v(xb.xdut.wl8_3) v(xb.xdut.wl9_0) v(xb.xdut.wl9_1) v(xb.xdut.wl9_2) v(xb.xdut.wl9_3) v(xb.xdut.wl10_0) v(xb.xdut.wl10_1) v(xb.xdut.wl10_2) v(xb.xdut.wl10_3) v(xb.xdut.wl11_0) v(xb.xdut.wl11_1) v(xb.xdut.wl11_2) v(xb.xdut.wl11_3) v(xb.xdut.wl12_0) v(xb.xdut.wl12_1) v(xb.xdut.wl12_2) v(xb.xdut.wl12_3) v(xb.xdut.wl13_0) v(xb.xdut.wl13_1) v(xb.xdut.wl13_2) v(xb.xdut.wl13_3) v(xb.xdut.wl14_0) v(xb.xdut.wl14_1) v(xb.xdut.wl14_2) v(xb.xdut.wl14_3) v(xb.xdut.wl15_0) v(xb.xdut.wl15_1) v(xb.xdut.wl15_2) v(xb.xdut.wl15_3)
* uic: the transient starts from the .ic values with every other node at 0 V,
* as the rails are at t = 0 (they ramp up in the first 4 ns), with no operating
* point: that point, with the rails at 0 V, took about 50 s of gmin stepping
* a run and moves no figure (access_normal at tt: 1.9356 ns either way).
* Device bypass, as rw_normal and the access decks.
.options bypass=1
* Step control: trtol=1 through both halves, as rw_normal and rw_coupled,
* whose sequences they repeat (at ngspice's default, 7, rw_normal read 14 of
* 16 words at sf_cold: docs/failures.md, "A read resolved wrong on too
* coarse a time step"; the split at SAE is an access deck's figure, taken at
* trtol=1 there). The coupling half at trtol=7 took steps of 0.5 to 0.8 ns
* across SAE, where the data lines split by 0 to 7 mV at SAE's half rail,
* and 4 of its 16 reads came out wrong (docs/failures.md, "A coupling-mode
* half read on too coarse a time step").
.options trtol=1
.tran 10n {tstop} uic
.control
run
wrdata words.txt v(clk) v(q0) v(q1) v(q2) v(q3)
wrdata split.txt v(xb.xdut.sae) v(xb.xdut.dl0) v(xb.xdut.dlb0) v(xb.xdut.dl1) v(xb.xdut.dlb1) v(xb.xdut.dl2) v(xb.xdut.dlb2) v(xb.xdut.dl3) v(xb.xdut.dlb3)
wrdata segments.txt v(clk) v(xb.xdut.preb) v(xb.xdut.sae) v(xb.xdut.wen) v(xb.xdut.csel0) v(xb.xdut.csel1) v(xb.xdut.csel2) v(xb.xdut.csel3) v(q0) v(q1) v(q2) v(q3) v(xb.xdut.wl0_0) v(xb.xdut.wl0_1) v(xb.xdut.wl0_2) v(xb.xdut.wl0_3) v(xb.xdut.wl1_0) v(xb.xdut.wl1_1) v(xb.xdut.wl1_2) v(xb.xdut.wl1_3) v(xb.xdut.wl2_0) v(xb.xdut.wl2_1) v(xb.xdut.wl2_2) v(xb.xdut.wl2_3) v(xb.xdut.wl3_0) v(xb.xdut.wl3_1) v(xb.xdut.wl3_2) v(xb.xdut.wl3_3) v(xb.xdut.wl4_0) v(xb.xdut.wl4_1) v(xb.xdut.wl4_2) v(xb.xdut.wl4_3) v(xb.xdut.wl5_0) v(xb.xdut.wl5_1) v(xb.xdut.wl5_2) v(xb.xdut.wl5_3) v(xb.xdut.wl6_0) v(xb.xdut.wl6_1) v(xb.xdut.wl6_2) v(xb.xdut.wl6_3) v(xb.xdut.wl7_0) v(xb.xdut.wl7_1) v(xb.xdut.wl7_2) v(xb.xdut.wl7_3) v(xb.xdut.wl8_0) v(xb.xdut.wl8_1) v(xb.xdut.wl8_2) v(xb.xdut.wl8_3) v(xb.xdut.wl9_0) v(xb.xdut.wl9_1) v(xb.xdut.wl9_2) v(xb.xdut.wl9_3) v(xb.xdut.wl10_0) v(xb.xdut.wl10_1) v(xb.xdut.wl10_2) v(xb.xdut.wl10_3) v(xb.xdut.wl11_0) v(xb.xdut.wl11_1) v(xb.xdut.wl11_2) v(xb.xdut.wl11_3) v(xb.xdut.wl12_0) v(xb.xdut.wl12_1) v(xb.xdut.wl12_2) v(xb.xdut.wl12_3) v(xb.xdut.wl13_0) v(xb.xdut.wl13_1) v(xb.xdut.wl13_2) v(xb.xdut.wl13_3) v(xb.xdut.wl14_0) v(xb.xdut.wl14_1) v(xb.xdut.wl14_2) v(xb.xdut.wl14_3) v(xb.xdut.wl15_0) v(xb.xdut.wl15_1) v(xb.xdut.wl15_2) v(xb.xdut.wl15_3)
.endc
.end
