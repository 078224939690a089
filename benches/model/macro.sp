* model bench, transistor side: the macro's coupling-mode read access through
* the drawn column (extracted, in context) at its worst address 56 (pair 7,
* word group 0), both polarities, as the access bench reads it: 56 written
* 1111 and 0 written 0000, 0 read, 56 read (every Q rises, CLK edge 5), 56
* written 0000 and read (every Q falls, edge 7); 60 ns cycles (stim/model.spice,
* benches/stimulus.py), the corner's rail vdd. The macro with its bench
* surroundings (benches/bench_io.spice: launch flip-flops, 50 ohm CLK, Q
* loads); its kit cells, as every kit cell here, extracted from the kit's
* drawn layouts (the bench's cell list in signoff/eggtwin.toml).
* Saved beside CLK and Q: SAE and the four slices' data lines, whose split at
* SAE's half rail (scripts/access.py --split, the least of the four slices
* and of the two reads) is the figure that the model's split at SAE is held
* to (split_err_pct).
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/eggtwin_col.spice
.include $ROOT/netlist/eggtwin_replica.spice
.include $ROOT/netlist/eggtwin_core.spice
.include $ROOT/benches/bench_io.spice
.include $ROOT/benches/stim/model.spice
XB SVDD SCLK SCE SWE SCL SA5 SA4 SA3 SA2 SA1 SA0 SD3 SD2 SD1 SD0 CLK Q3 Q2 Q1 Q0 SRSTB eggtwin_bench_io
.save v(clk) v(q0) v(q1) v(q2) v(q3) v(xb.xdut.sae) v(xb.xdut.dl0) v(xb.xdut.dlb0) v(xb.xdut.dl1) v(xb.xdut.dlb1)
+ v(xb.xdut.dl2) v(xb.xdut.dlb2) v(xb.xdut.dl3) v(xb.xdut.dlb3)
* uic: the transient starts from the .ic values with every other node at 0 V,
* as the rails are at t = 0 (they ramp up in the first 4 ns), with no operating
* point: that point, with the rails at 0 V, took about 50 s of gmin stepping
* a run and moves no figure (access_normal at tt: 1.9356 ns either way).
* Simulated: seven cycles of 60 ns and the lead-in, 0.43 us: one idle cycle
* (the macro's first clock edge captures the launch flip-flops' reset state,
* then a whole cycle with CE low follows the power-up) and the six accesses
* (the reads that the model is compared on, edges 5 and 7, and the
* accesses that set them up, as benches/access.sp); the run ends at the last
* read's CLK fall (t_read_end less half a period, 30 ns), within which both
* timed reads are over (about 13.5 ns at ss_cold, 1.14 V).
* Step control: trtol=1, as benches/access.sp, so that model_access_agree
* compares the model with the figure that access_ns signs off. At ngspice's
* default (trtol 7) the steps grew to 2.5 ns through a read and the access
* time read long by up to 0.8 ns at ss_cold, 1.14 V (docs/failures.md,
* "Timing benches on too coarse a time step").
.options trtol=1
.tran 10n {t_read_end - 30n} uic
.control
run
wrdata macro_access.txt v(clk) v(q0) v(q1) v(q2) v(q3)
wrdata macro_split.txt v(xb.xdut.sae) v(xb.xdut.dl0) v(xb.xdut.dlb0) v(xb.xdut.dl1) v(xb.xdut.dlb1) v(xb.xdut.dl2) v(xb.xdut.dlb2) v(xb.xdut.dl3) v(xb.xdut.dlb3)
.endc
.end
