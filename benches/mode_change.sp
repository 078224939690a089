* mode_change: what a mode change does to stored data (outside CI: make mode-change)
* Normal mode at vddn, 20 MHz: pairs 0 and 1 (word group 0, through the drawn
* column's slice) written with both rows alike, pairs 2 and 3 with their rows
* unlike, and read back. With the clock stopped low, CL rises as the rail ramps
* from vddn down to vdd (20 ns); each pair is read once in coupling mode at
* 5 MHz. With the clock stopped again, CL falls as the rail ramps back up to
* vddn; all eight rows are read in normal mode (stim/mode_change.spice, written
* by benches/stimulus.py). scripts/mode_change.py judges the reads in three
* groups with scripts/words.py: the reads before the change, the pairs whose
* rows were alike (kept through both changes?), and the pairs whose rows were
* unlike (which row's word each took, and whether both rows agree after CL
* falls). The deck also keeps the BL-side nodes of pairs 2 and 3 in the drawn
* column for the record. Inputs from kit flip-flops launched at CLK rise; each
* Q loaded by a kit flip-flop's D and 10 fF.
.param vdd=1.2 vddn=1.8
.include macro.spice
.include stim/mode_change.spice
XB SVDD SCLK SCE SWE SCL SA5 SA4 SA3 SA2 SA1 SA0 SD3 SD2 SD1 SD0 CLK Q3 Q2 Q1 Q0 SRSTB eggtwin_bench_io
.save v(clk) v(q0) v(q1) v(q2) v(q3) v(svdd) v(xb.xdut.xio0.q4) v(xb.xdut.xio0.qb5) v(xb.xdut.xio0.q6) v(xb.xdut.xio0.qb7)
.tran 10n {tstop}
.control
run
wrdata words.txt v(clk) v(q0) v(q1) v(q2) v(q3)
wrdata nodes.txt v(svdd) v(xb.xdut.xio0.q4) v(xb.xdut.xio0.qb5) v(xb.xdut.xio0.q6) v(xb.xdut.xio0.qb7)
.endc
.end
