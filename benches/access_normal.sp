* access_normal: normal-mode read access (CL low, vddn), clock edge to valid output, 20 MHz
* Through the drawn column (word group 0: column 0 is bit 0) at its worst
* row, row 15 (the far end of the bitlines from the periphery): address 60.
* 60 is written 1111 and address 0 (row 0, word group 0) 0000; 0 is read,
* then 60, whose every Q bit rises (CLK edge 6); 60 is written 0000 and read
* again: every Q bit falls (edge 8). Every cell starts at the complement of
* its first write (stim/access_normal.spice). scripts/access.py times both
* reads (t_access_ns, the worse), says whether both words were read
* correctly (read_ok), and gives the least data-line split of the four
* slices at SAE over both reads (split_mv), as in access. Inputs from kit
* flip-flops launched at CLK rise; each Q loaded by a kit flip-flop's D and
* 10 fF. No CI row runs this deck: rw_normal (and func_tt's normal half at
* tt) ends with these reads, and row split_at_sae_normal takes the split
* from there; scripts/crossings.py runs it at the corner crossings, outside
* CI.
.param vdd=1.2 vddn=1.8
.include macro.spice
.include stim/access_normal.spice
XB SVDD SCLK SCE SWE SCL SA5 SA4 SA3 SA2 SA1 SA0 SD3 SD2 SD1 SD0 CLK Q3 Q2 Q1 Q0 SRSTB eggtwin_bench_io
.save v(clk) v(q0) v(q1) v(q2) v(q3) v(xb.xdut.sae) v(xb.xdut.dl0) v(xb.xdut.dlb0) v(xb.xdut.dl1) v(xb.xdut.dlb1) v(xb.xdut.dl2) v(xb.xdut.dlb2) v(xb.xdut.dl3) v(xb.xdut.dlb3)
* uic: the transient starts from the .ic values with every other node at 0 V,
* as the rails are at t = 0 (they ramp up in the first 4 ns), with no operating
* point: that point, with the rails at 0 V, took about 50 s of gmin stepping
* a run and moves no figure (access_normal at tt: 1.9356 ns either way).
* Simulated: eight cycles of 50 ns and the lead-in, 0.41 us: two idle
* cycles and the six accesses, as benches/access.sp; the run ends at the last read's
* CLK fall (t_read_end less half a period, 25 ns), within which both timed
* reads are over (about 2 ns at tt).
* Step control: trtol=1, as benches/access.sp (the default let the steps grow
* to 2.5 ns through a coupling-mode read; docs/failures.md, "Timing benches on
* too coarse a time step").
.options trtol=1
* Device bypass, as the access bench.
.options bypass=1
.tran 10n {t_read_end - 25n} uic
.control
run
wrdata access.txt v(clk) v(q0) v(q1) v(q2) v(q3)
wrdata split.txt v(xb.xdut.sae) v(xb.xdut.dl0) v(xb.xdut.dlb0) v(xb.xdut.dl1) v(xb.xdut.dlb1) v(xb.xdut.dl2) v(xb.xdut.dlb2) v(xb.xdut.dl3) v(xb.xdut.dlb3)
.endc
.end
