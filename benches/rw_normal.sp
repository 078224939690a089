* rw_normal: normal mode at vddn and 20 MHz, 16 words written and read back, and the data-line split at SAE through the drawn column, on the whole macro
* One word in every row, written in row order, odd rows 1111 and even rows
* 0000; rows 2k+1 and 2k+2 share a word group (so that a write that also
* reached the row written before it would be seen), rows 0 and 15 are in
* word group 0 (addresses 0 and 60, the drawn column's nearest and farthest
* rows), every word group four times. Every word read at the end, the reads
* alternating 0000 and 1111 (every read changes every output); the last
* reads are access_normal's: 0 read, then 60, whose every Q rises (CLK edge
* 33); 60 written 0000 and read again, every Q falling (edge 35). Every cell
* starts at the complement of its first write, so that every write flips its
* cells (0 over 1 as well as 1 over 0). Inputs from kit flip-flops launched
* at CLK rise; each Q loaded by a kit flip-flop's D and 10 fF.
* scripts/words.py counts the reads that give the word written (17 reads of
* 16 words), scripts/segments.py judges the wordline segments, SAE, PREB
* and CSEL of every cycle, and scripts/access.py gives the least data-line
* split of the four slices at SAE (half the rail) over the two timed reads
* of address 60 (split_mv, row split_at_sae_normal), from the waves written
* below. func_tt's normal-mode half is this sequence, cycle for cycle
* (benches/stimulus.py), so the rows on this bench run at the four corners
* other than tt, and func_tt's rows hold tt.
* Simulated: 35 cycles of 50 ns and the lead-in, 1.79 us: one idle cycle,
* the 16 writes, the 16 reads, and the write and read of 60 that give the
* falling read (2 cycles, 0.1 us: the split needs both polarities at 60,
* and each read a read of the complement before it); the run ends with the
* last read's cycle.
.param vdd=1.2 vddn=1.8
.include macro.spice
.include stim/rw_normal.spice
XB SVDD SCLK SCE SWE SCL SA5 SA4 SA3 SA2 SA1 SA0 SD3 SD2 SD1 SD0 CLK Q3 Q2 Q1 Q0 SRSTB eggtwin_bench_io
.save v(clk) v(xb.xdut.preb) v(xb.xdut.sae) v(xb.xdut.wen) v(xb.xdut.csel0) v(xb.xdut.csel1) v(xb.xdut.csel2) v(xb.xdut.csel3) v(q0) v(q1) v(q2) v(q3) v(xb.xdut.dl0) v(xb.xdut.dlb0) v(xb.xdut.dl1) v(xb.xdut.dlb1) v(xb.xdut.dl2) v(xb.xdut.dlb2) v(xb.xdut.dl3) v(xb.xdut.dlb3) v(xb.xdut.wl0_0) v(xb.xdut.wl0_1) v(xb.xdut.wl0_2) v(xb.xdut.wl0_3) v(xb.xdut.wl1_0) v(xb.xdut.wl1_1) v(xb.xdut.wl1_2) v(xb.xdut.wl1_3) v(xb.xdut.wl2_0) v(xb.xdut.wl2_1) v(xb.xdut.wl2_2) v(xb.xdut.wl2_3) v(xb.xdut.wl3_0) v(xb.xdut.wl3_1) v(xb.xdut.wl3_2) v(xb.xdut.wl3_3) v(xb.xdut.wl4_0) v(xb.xdut.wl4_1) v(xb.xdut.wl4_2) v(xb.xdut.wl4_3) v(xb.xdut.wl5_0) v(xb.xdut.wl5_1) v(xb.xdut.wl5_2) v(xb.xdut.wl5_3) v(xb.xdut.wl6_0) v(xb.xdut.wl6_1) v(xb.xdut.wl6_2) v(xb.xdut.wl6_3) v(xb.xdut.wl7_0) v(xb.xdut.wl7_1) v(xb.xdut.wl7_2) v(xb.xdut.wl7_3) v(xb.xdut.wl8_0) v(xb.xdut.wl8_1) v(xb.xdut.wl8_2) v(xb.xdut.wl8_3) v(xb.xdut.wl9_0) v(xb.xdut.wl9_1) v(xb.xdut.wl9_2) v(xb.xdut.wl9_3) v(xb.xdut.wl10_0) v(xb.xdut.wl10_1) v(xb.xdut.wl10_2) v(xb.xdut.wl10_3) v(xb.xdut.wl11_0) v(xb.xdut.wl11_1) v(xb.xdut.wl11_2) v(xb.xdut.wl11_3) v(xb.xdut.wl12_0) v(xb.xdut.wl12_1) v(xb.xdut.wl12_2) v(xb.xdut.wl12_3) v(xb.xdut.wl13_0) v(xb.xdut.wl13_1) v(xb.xdut.wl13_2) v(xb.xdut.wl13_3) v(xb.xdut.wl14_0) v(xb.xdut.wl14_1) v(xb.xdut.wl14_2) v(xb.xdut.wl14_3) v(xb.xdut.wl15_0) v(xb.xdut.wl15_1) v(xb.xdut.wl15_2) v(xb.xdut.wl15_3)
* uic: the transient starts from the .ic values with every other node at 0 V,
* as the rails are at t = 0 (they ramp up in the first 4 ns), with no operating
* point: that point, with the rails at 0 V, took about 50 s of gmin stepping
* a run and moves no figure (access_normal at tt: 1.9356 ns either way).
* Device bypass, as rw_coupled and the access decks (about a fifth of the
* run's time; on the access deck it moved the split by 2.7 mV of 614).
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
wrdata split.txt v(xb.xdut.sae) v(xb.xdut.dl0) v(xb.xdut.dlb0) v(xb.xdut.dl1) v(xb.xdut.dlb1) v(xb.xdut.dl2) v(xb.xdut.dlb2) v(xb.xdut.dl3) v(xb.xdut.dlb3)
wrdata segments.txt v(clk) v(xb.xdut.preb) v(xb.xdut.sae) v(xb.xdut.wen) v(xb.xdut.csel0) v(xb.xdut.csel1) v(xb.xdut.csel2) v(xb.xdut.csel3) v(q0) v(q1) v(q2) v(q3) v(xb.xdut.wl0_0) v(xb.xdut.wl0_1) v(xb.xdut.wl0_2) v(xb.xdut.wl0_3) v(xb.xdut.wl1_0) v(xb.xdut.wl1_1) v(xb.xdut.wl1_2) v(xb.xdut.wl1_3) v(xb.xdut.wl2_0) v(xb.xdut.wl2_1) v(xb.xdut.wl2_2) v(xb.xdut.wl2_3) v(xb.xdut.wl3_0) v(xb.xdut.wl3_1) v(xb.xdut.wl3_2) v(xb.xdut.wl3_3) v(xb.xdut.wl4_0) v(xb.xdut.wl4_1) v(xb.xdut.wl4_2) v(xb.xdut.wl4_3) v(xb.xdut.wl5_0) v(xb.xdut.wl5_1) v(xb.xdut.wl5_2) v(xb.xdut.wl5_3) v(xb.xdut.wl6_0) v(xb.xdut.wl6_1) v(xb.xdut.wl6_2) v(xb.xdut.wl6_3) v(xb.xdut.wl7_0) v(xb.xdut.wl7_1) v(xb.xdut.wl7_2) v(xb.xdut.wl7_3) v(xb.xdut.wl8_0) v(xb.xdut.wl8_1) v(xb.xdut.wl8_2) v(xb.xdut.wl8_3) v(xb.xdut.wl9_0) v(xb.xdut.wl9_1) v(xb.xdut.wl9_2) v(xb.xdut.wl9_3) v(xb.xdut.wl10_0) v(xb.xdut.wl10_1) v(xb.xdut.wl10_2) v(xb.xdut.wl10_3) v(xb.xdut.wl11_0) v(xb.xdut.wl11_1) v(xb.xdut.wl11_2) v(xb.xdut.wl11_3) v(xb.xdut.wl12_0) v(xb.xdut.wl12_1) v(xb.xdut.wl12_2) v(xb.xdut.wl12_3) v(xb.xdut.wl13_0) v(xb.xdut.wl13_1) v(xb.xdut.wl13_2) v(xb.xdut.wl13_3) v(xb.xdut.wl14_0) v(xb.xdut.wl14_1) v(xb.xdut.wl14_2) v(xb.xdut.wl14_3) v(xb.xdut.wl15_0) v(xb.xdut.wl15_1) v(xb.xdut.wl15_2) v(xb.xdut.wl15_3)
.endc
.end
